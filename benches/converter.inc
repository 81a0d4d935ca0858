* whole converter with the host's supplies, references and clock

* Trapezoidal integration rings on the reference pins when a DAC switch closes, and the
* step then collapses, even damped (xmu = 0.4); Gear integration costs a quarter more
* iterations and runs through.
* KLU gives the same time points and iterations as Sparse in less time. These benches
* have no .noise, which KLU would break.
.option method=gear klu
.include $ROOT/circuits/sah.spice
.include $ROOT/circuits/flash.spice
.include $ROOT/circuits/dunpac.spice

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp refps 0 0.80
rrefp refps vrefp 20
vrefn refns 0 0.30
rrefn refns vrefn 20
vcm cms 0 0.55
rcm cms vcm 20

* CLOCK
.param duty=0.5
vclk clks 0 pulse(0 {vdd} 10n 0.2n 0.2n {duty*40n - 0.2n} 40n)
rclk clks clk 50

* INPUT, THROUGH 50 OHM A SIDE
rinp inps vinp 50
rinn inns vinn 50

xdut vinp vinn vrefp vrefn vcm clk pd valid d7 d6 d5 d4 d3 d2 d1 d0 vdda 0 vddd 0 dunpac

* OUTPUT PIN LOADS
cd7 d7 0 20f
cd6 d6 0 20f
cd5 d5 0 20f
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
cvalid valid 0 20f
