OTA design failures
===================

Second-stage current followed the corner
----------------------------------------
In the first cut the first-stage loads were 8u/2u and the second-stage drivers 22u/0.3u, with
the drivers' gate at the loads' gate voltage. The two lengths shift their thresholds differently,
so the second stage drew 104, 188 and 257 uA at slow, tt and fast. The cascode bias came from a
fixed 10 uA, so at fast the drivers sat in triode and the DC gain in ota_ac fell to 57.2 dB.
The loads are now 8u/0.3u at the drivers' current density and are cascoded from the same bias,
so the second stage carries a fixed multiple of the tail current (275 uA a side) at every
corner. The gain at fast rose
to 66.8 dB.

Unity-gain frequency under 250 MHz
----------------------------------
With 350 fF Miller capacitors and an 800 Ohm nulling resistor, ota_ac gave 232 MHz at tt and
220 MHz at fast, with 72 to 79 deg of margin. The capacitors went to 265 fF and the resistors
to about 1.6 kOhm, which moves the zero into the left half-plane. The margin at fast stayed
above 70 deg.

Positive feedback in the bench
------------------------------
The first ota_ac deck tied sump, which carries Cf of outp, to the OTA's positive input. The
outputs railed in the first amplify phase. Cf of each output must return to the inverting
input, so sump drives inn and sumn drives inp.

Resistive DC paths moved with leakage
-------------------------------------
Resistors of 1e12 Ohm gave the summing nodes and the CMFB control node their AC operating
point. The open switches on those nodes leak far more than 1e-12 S, so the operating point put
ctrl at 0.75 V and the outputs at 18 mV. Inductors of 1e12 H, shorted to DC and open above a
few hertz, replaced them.

Second common-mode solution
---------------------------
Tying each summing node to its output through a 0.30 V shift closed the differential loop at
DC, but at slow the operating point settled with both outputs at vdd and the input pair off,
a state the shift itself held. Each summing node now follows vcmi plus half the differential
output, which has no common-mode path.

Transient operating point used the DC values
--------------------------------------------
ngspice computes the transient operating point from a source's dc value when one is given,
then starts the waveform from its time-zero value. The clocks of ota_ac therefore start in the
amplify phase, which is also their dc level, so both agree.

Measure results counted as figures
----------------------------------
Every measure prints "name = value", which signoff reads as a figure. Helper measures are sent
to /dev/null, so each deck prints only its own figures. A failed measure still reports its error.
