* Residual with a known settling time, judged as the power-up bench judges it

* The residual sits at level until settle, reaches final 10 ns later and
* stays there; one bias branch carries branch, the others 50 uA.
.param settle=SETTLE level=LEVEL final=FINAL branch=BRANCH
vsmp smp 0 pwl(0 0 100n {level} {settle} {level} {settle + 10n} {final} 8u {final})
vsmn smn 0 dc 0
itia 0 r_tia dc {branch}
vb_tia r_tia 0 dc 0
ipa1 0 r_pa1 dc 50u
vb_pa1 r_pa1 0 dc 0
ipa2 0 r_pa2 dc 50u
vb_pa2 r_pa2 0 dc 0
iofs 0 r_ofs dc 50u
vb_ofs r_ofs 0 dc 0
ise 0 r_se dc 50u
vb_se r_se 0 dc 0
iso 0 r_so dc 50u
vb_so r_so 0 dc 0
ide 0 r_de dc 50u
vb_de r_de 0 dc 0
ido 0 r_do dc 50u
vb_do r_do 0 dc 0

.control
set num_threads=1
let stop = STOP
tran 10n 8u
.endc

.include JUDGE
.end
