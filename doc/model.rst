Pipeline model
==============

The model in ``dunpac/model.py`` replays the converter sample by sample: the
sample-and-hold, six 1.5-bit stages, the flash and the overlap-add. Every parameter comes
from block runs of the drawn and schematic cells at the corner and mismatch sample being
judged, made by the same command that then runs the model, so no figure is carried from
one bench to another. Two command benches use it:

* ``model`` (``python3 -m dunpac.model_bench``) gives SNDR and ENOB for a coherent
  near-Nyquist tone, the SNDR against frequency and the DNL and INL of a sine histogram.
* ``agreement`` (``python3 -m dunpac.agreement``) runs the whole converter at transistor
  level on a 64-sample record and the model, with its noise off, at the same instants.

All SNDR, ENOB, DNL and INL figures in this note are model figures. Every noise figure is
an estimate from .noise, because ngspice has no periodic noise analysis and its devices
are silent in a transient.

Equations
---------

Voltages are differential. The sample-and-hold freezes the input v at the falling edge of
its early phase, late by the tracking lag tau(v) and with its own gain, offset and bow:

    held = (1 - g_sh) (v - tau(v) dv/dt) + o_sh + d(v)

Stage k (k = 1 to 6) decides and forms its residue as

    D_k = +1 if v_k > +Vr/4 + e_hk, -1 if v_k < -Vr/4 + e_lk, else 0

    F_k = ((1 + r_k) v_k - r_k D_k Vr) (1 - g) + o

    v_(k+1) = F_k - s(F_k)

where r_k is Cs/Cf of the stage, g = 1/(1 + A0 beta), o the residue at zero input, s(F) the
shortfall of the residue at the deadline against F, and Vr the reference at the pins. The
flash counts the thresholds -Vr/2, 0 and +Vr/2 (each with its offset) that v_7 exceeds,
and the code is

    code = sum over k of (D_k + 1) 2^(7 - k) + flash count

With the noise term on, a Gaussian sample is added to the held value (rms n_sh) and to the
input of every stage (rms n_k). tau(v), d(v) and s(F) are tables, interpolated linearly
and held flat beyond their ends.

Parameters and their block runs
-------------------------------

Each deck is a template in ``benches/model/``. The command writes it into the run folder
with the corner's header and the cells that signoff gives, runs it on one thread and reads
every figure it needs, failing on any ngspice error or missing figure.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - How it is measured
   * - r_k, six values
     - ``capacitors.sp``: six ``mdac_caps`` arrays, each its own mismatch draw
     - AC at 1 MHz with both top plates at a virtual ground. Each of the four bottom plates
       is driven alone and both top-plate currents are read, so a unit on the wrong node
       or two plates tied together shows as a wrong capacitor or as current into the
       other side. r_k is the mean of Cs/Cf of the two sides.
   * - g
     - ``mdac.sp``: the first MDAC of ``first_mdac.inc`` in its amplify phase
     - After the residue steps, the operating point and Tian's loop gain of the
       ``ota_ac`` bench. A0 is the OTA gain at 10 Hz, beta the loop gain over the OTA gain
       at 1 MHz, where the feedback is capacitive.
   * - o
     - ``mdac.sp``
     - settled residue 38 ns into the amplify phase at zero input and D = 0, which holds
       the charge injection and the OTA offset
   * - s(F)
     - ``mdac.sp``
     - seven steps from reset to residues of -0.5 to +0.5 V (D = -1, 0 and +1), read 18.7 ns
       into the amplify phase, where the next stage's early phase falls at 25 MHz. The
       bench's own Cs/Cf is fitted to the settled residues, and s(F) is the linear final
       F of the model with that ratio less the value read, so it holds the settling and
       slewing error and the OTA's compression at that residue.
   * - Vr
     - ``comparators.sp``
     - VREFP minus VREFN at the pins, each fed through 20 ohm, with the ladder and the
       summing-node line's divider drawing their currents
   * - e_hk, e_lk, flash offsets
     - ``comparators.sp``: the fifteen comparators of a converter on one ladder
     - joint bisection, nine steps over +-100 mV about each threshold, all fifteen in
       one deck. Stages 1, 3, 5 and the flash decide at one edge and stages 2, 4 and 6
       half a clock later, while the first group resets, as in the converter.
   * - g_sh, o_sh, d(v), tau(v)
     - ``sah.sp``: ``circuits/sah.spice`` loaded by stage 1 sampling, its summing-switch
       line driven by the clock generator's nor2 and line driver with eight switch loads
     - Ten held samples, a rising and a falling ramp of 36 mV/ns (a -0.5 dBFS tone at
       12.1 MHz through zero) at -0.4, -0.2, 0, +0.2 and +0.4 V. The mean of each pair
       gives the straight line (g_sh, o_sh) and the departures d(v); their difference
       gives tau(v). The instant is the fall of the summing-switch line through half the
       supply, as in the agreement bench.
   * - n_sh
     - ``sampling.sp``
     - .noise of the voltage across the sample-and-hold's capacitors in its tracking
       network (50 ohm source, input switch, summing switch), 1 kHz to 100 GHz
   * - n_1
     - ``sah.sp``
     - .noise in the hold phase of the voltage that stage 1's capacitors freeze, so the
       OTA noise is read through stage 1's tracking bandwidth and with its kT/C
   * - n_2 to n_6
     - ``mdac.sp``
     - the same in the first MDAC's amplify phase, at the next stage's capacitors

Every .noise run uses ngspice's default sparse solver, since KLU breaks .noise. The kit's
rppd resistors make noise there: in the hold-phase run at tt the OTA's nulling resistors
are among the largest contributors that .noise lists.

``sampling.sp`` also sweeps the on-resistance of the sample-and-hold input switch over
0.30 to 0.80 V (as ``tgate_sh_ron``). The bench prints Ron(v) C over the held levels, with
C the measured Cs + Cf, next to the measured spread of tau.

The first MDAC stands for all six stages in g, o, s(F) and n_k, and its own mismatch draw
is not that of any stage's array. The comparator trials start from reset, with no earlier
decision, and their outputs drive kit inverters in place of the decision registers.

Tone, curves and histogram
--------------------------

The tone is 2047 cycles in 4096 samples at 25 MS/s (12.49 MHz) at -0.5 dBFS, with the
input slope at each instant for the lag. SNDR is the power in the tone's bin over that in
every other bin but DC, with no window. The bench prints ``sndr_db`` (noise on, fixed
seed), ``sndr_quiet_db`` (noise off), ``enob`` from ``sndr_db`` and each parameter, and
writes two files into its run folder:

* ``sndr_frequency.csv``, SNDR with and without noise for ten tones from 1.25 to
  12.49 MHz (odd cycle counts in 4096 samples);
* ``linearity.csv``, DNL and INL of codes 1 to 254 from 2^18 samples of a 0.95 MHz sine at
  1.1 of full scale, noise on, by the sine-wave histogram test of the IEEE Standard for
  Terminology and Test Methods for Analog-to-Digital Converters (IEEE Std 1241). INL is
  against the line through the first and last transitions.

Results
-------

Model figures from ``signoff sim signoff/dunpac.toml model --corner slow --samples 5 -j 2``
(nominal devices, then five mismatch samples), with the drawn cells from ``make
extracted`` and the other cells as schematics:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, nominal
     - slow, 5 samples
     - Limit
   * - SNDR with the noise estimate, dB
     - 48.56
     - 48.15 to 48.58
     - 45 (stretch 47)
   * - SNDR without noise, dB
     - 48.77
     - 48.47 to 48.83
     -
   * - ENOB, bits
     - 7.77
     - 7.71 to 7.78
     -
   * - largest DNL, LSB
     - 0.13
     - 0.08 to 0.21
     -
   * - largest INL, LSB
     - 0.18
     - 0.16 to 0.26
     -
   * - input-referred noise, estimate from .noise, uV rms
     - 319
     - 319 to 320
     -

The parameters of that run at slow, nominal devices:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - g (A0 = 68.99 dB, beta = 0.391)
     - 0.091 %
   * - r_1
     - 1.00039
   * - s at +0.5 V and -0.5 V
     - +0.71 mV, -0.37 mV
   * - Vr
     - 0.50013 V
   * - e_h1, e_l1
     - -9.6 mV, +9.2 mV
   * - g_sh, o_sh, largest d
     - 0.088 %, -0.035 mV, 0.090 mV
   * - tau at 0 V, spread over +-0.4 V
     - 504.5 ps, 54.5 ps (Ron(v) C gives 32.1 ps of spread)
   * - n_sh, n_1, n_2 (estimates from .noise)
     - 122 uV, 235 uV, 307 uV rms

Over the five samples the stage offset o ran from -4.2 to +12.7 mV and o_sh from -12.4 to
+8.8 mV, both well inside the redundancy, and the model SNDR moved by 0.4 dB. Each run
took 54 to 64 s of one core (347 s of CPU for the six runs, 177 s on two cores).

The clean-clone CI run of 8bdbdf5 gave the same figures as the table above, to the
digits shown, over its nominal run and five samples at slow.

Row model_sndr_corners holds the model at every corner with nominal devices, from the same
run at slow and from ``signoff sim signoff/dunpac.toml model --corner tt,fast --samples 0
-j 2``:

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR, dB
     - without noise, dB
     - ENOB
     - input-referred noise, estimate from .noise
     - tau at 0 V, spread
   * - tt
     - 48.91
     - 49.44
     - 7.83
     - 416 uV rms
     - 262.1 ps, 4.1 ps
   * - slow
     - 48.56
     - 48.77
     - 7.77
     - 319 uV rms
     - 504.5 ps, 54.5 ps
   * - fast
     - 48.44
     - 49.28
     - 7.76
     - 504 uV rms
     - 198.8 ps, 0.6 ps

SNDR against input frequency, slow corner, nominal devices (model, noise estimate on):

.. list-table::
   :header-rows: 1

   * - MHz
     - 1.25
     - 2.50
     - 3.75
     - 5.00
     - 6.26
     - 7.50
     - 8.75
     - 10.00
     - 11.25
     - 12.49
   * - SNDR, dB
     - 49.17
     - 49.14
     - 49.11
     - 49.01
     - 48.97
     - 48.89
     - 48.81
     - 48.73
     - 48.60
     - 48.56

The fall with frequency is the distortion of the tracking lag, whose spread over the input
range meets a larger slope at higher frequency.

Agreement with the transistors
------------------------------

The agreement bench runs ``benches/agreement.sp`` at tt: the whole converter of
``converter.inc`` with power-down released at 50 ns and a 12.109 MHz tone (31 cycles in
64 samples, -0.5 dBFS, through the bench's 50 ohm). The sampling instants are the falls of
``v(xdut.sum1)`` through half the supply, and ``dunpac/correction.py`` forms the codes from
the stage bits of the 64 samples after 700 ns. The model runs on the same sine at the same
instants, with its parameters from the block runs above at tt and its noise off.

A 64-sample SNDR is sensitive: one code that differs by 1 LSB moves it by a fraction of a
dB. Over 20 phases of an ideal quantiser, an input offset of 0.25 LSB or a gain error of
0.3 % moved the SNDR by up to 1.5 dB, and sampling 15 ps late by up to 1.2 dB. The bench
therefore also prints how many codes differ and the rms difference of the held value.

.. list-table:: agreement at tt, two runs of the whole converter
   :header-rows: 1

   * - Figure
     - d_cosim correction
     - stand-in correction
   * - SNDR, transistors
     - 49.41 dB
     - 48.55 dB
   * - SNDR, model without noise
     - 49.33 dB
     - 48.60 dB
   * - difference (limit 1.5 dB)
     - 0.08 dB
     - 0.05 dB
   * - codes that differ
     - 3 of 64, each by 1 LSB
     - 5 of 64, each by 1 LSB
   * - held value, model against transistors, rms
     - 0.056 mV
     - 0.055 mV
   * - CPU time of the bench
     - 2795 s
     - 1470 s

Both runs used ``python3 -m dunpac.agreement`` with ``--logic`` naming the correction
subcircuit, outside signoff, with the cells and header that signoff gives the bench at tt.
The first took ``circuits/correction_cosim.spice`` as the correction logic's work had it,
with rtl/correction.sv compiled by Icarus; the second a local subcircuit with the same
ports and 20 fF on each D output. The codes come from the stage bits in both. The
XSPICE devices of d_cosim set trtol to 1 for the whole run, which took 52136 time points
against 22498, and the transistor SNDR moved by 0.86 dB between the two, while the model
followed it within 0.1 dB each time. The block runs take about 60 s of the bench's time.

The deck now sets ``xtrtol=7``, which keeps trtol at 7 beside d_cosim. In the clean-clone
CI run of 8bdbdf5 (d_cosim correction, 24625 time points, 1398 s) the transistors gave
48.55 dB and the model without noise 48.47 dB, a difference of 0.07 dB, with 6 of the 64
codes differing by 1 LSB and 0.054 mV rms between the held values. The bench allows
60 minutes.

In the stand-in run, the five codes that differ lie within 0.17 mV (input-referred) of a
code edge, and stage 1's residue in the transistor record lies within 0.23 mV of the
model's over the whole range, so finer agreement would need the stage model to better
than a tenth of an LSB.

Planted fault
-------------

``tests/faults/sah_switch_length.patch`` draws both devices of the sample-and-hold input
switch at l=3u in place of l=0.3u, and writes the same in their schematic, so LVS still
passes and row model_sndr must fail. The S/H switch is drawn, so the fault rebuilds the
layout and the extracted netlists (``make layout extracted``) before the row runs. It was
applied to a scratch copy of commit 95ffb31, and the same five-sample run at slow was made
there (``signoff sim signoff/dunpac.toml model --corner slow --samples 5``, extracted cells):

.. list-table::
   :header-rows: 1

   * - Figure, slow (single values with nominal devices)
     - clean
     - with the fault
   * - SNDR of the model, 5 samples, dB
     - 48.127 to 48.344
     - 42.780 to 43.186
   * - tau at 0 V
     - 502.4 ps
     - 1759.3 ps
   * - largest departure d of the held value
     - 0.07 mV
     - 2.20 mV
   * - g_sh
     - 0.093 %
     - 0.756 %

Every sample then misses the 45 dB of the row.
