* mdac_ratio: Cs/Cf of each side of the MDAC capacitors, driven differentially, top plates at a virtual ground
vtopp topp 0 0
vtopn topn 0 0
vcsp csp 0 0 ac 1
vcfp cfp 0 0 ac 0
* the n side follows the p side in antiphase
ecsn csn 0 csp 0 -1
ecfn cfn 0 cfp 0 -1
x1 topp csp cfp topn csn cfn 0 mdac_caps

.control
set num_threads=1

* Vectors made here live in the const plot, where later lets update them.
let sample_p = 0
let sample_n = 0
let ratio_error_pct = 0

* The n side moves in antiphase, as in the converter, so a coupling from one side's
* bottom plates to the other side's top plate subtracts. The top-plate current is jwC at
* 1 MHz, and its imaginary part carries the sign.
ac lin 1 1meg 1meg
let sample_p = imag(i(vtopp))
let sample_n = imag(i(vtopn))
alter vcsp acmag=0
alter vcfp acmag=1
ac lin 1 1meg 1meg
if abs(imag(i(vtopp))) > 0 & abs(imag(i(vtopn))) > 0
  let cs_p_ff = abs(sample_p)/(2*pi*1e6)*1e15
  let cs_n_ff = abs(sample_n)/(2*pi*1e6)*1e15
  let error_p_pct = (sample_p/imag(i(vtopp)) - 1)*100
  let error_n_pct = (sample_n/imag(i(vtopn)) - 1)*100
  let ratio_error_pct = abs(error_p_pct)
  if abs(error_n_pct) > ratio_error_pct
    let ratio_error_pct = abs(error_n_pct)
  end
  print cs_p_ff cs_n_ff error_p_pct error_n_pct ratio_error_pct
else
  echo feedback capacitor current not measured
end
.endc
.end
