* mdac_ratio: Cs/Cf of each side of the MDAC capacitors, top plates at a virtual ground
vtopp topp 0 0
vtopn topn 0 0
vcsp csp 0 0 ac 1
vcfp cfp 0 0 ac 0
vcsn csn 0 0 ac 1
vcfn cfn 0 0 ac 0
x1 topp csp cfp topn csn cfn mdac_caps

.control
set num_threads=1

* Vectors made here live in the const plot, where later lets update them.
let sample_p = 0
let sample_n = 0
let ratio_error_pct = 0

* Cs driven, then Cf driven; the top-plate current is jwC at 1 MHz
ac lin 1 1meg 1meg
let sample_p = mag(i(vtopp))
let sample_n = mag(i(vtopn))
alter vcsp acmag=0
alter vcsn acmag=0
alter vcfp acmag=1
alter vcfn acmag=1
ac lin 1 1meg 1meg
if mag(i(vtopp)) > 0 & mag(i(vtopn)) > 0
  let cs_p_ff = sample_p/(2*pi*1e6)*1e15
  let cs_n_ff = sample_n/(2*pi*1e6)*1e15
  let error_p = abs(sample_p/mag(i(vtopp)) - 1)*100
  let error_n = abs(sample_n/mag(i(vtopn)) - 1)*100
  let ratio_error_pct = error_p
  if error_n > error_p
    let ratio_error_pct = error_n
  end
  print cs_p_ff cs_n_ff ratio_error_pct
else
  echo feedback capacitor current not measured
end
.endc
.end
