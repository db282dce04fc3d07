* A pushing bench's deck cut to its shape (blocks/dco/draft/benches.py): what tb_dco_ripple.deck
* rewrites.  RUNDIR stands for the CACE run folder.
Vvdd vdd 0 {vddp}
.param vddp=1.08 rc=0 cw=7 fw=15
Xdut vdd 0 outp outn dco
.control
option reltol=1e-3
let rc = 64 - 20
let cpin = -1
if cpin > -0.5
  let rc = cpin
end
alterparam vddp = 1.055
alterparam rc = $&rc
setseed 12350
reset
tran 5e-12 1.4e-08 0 5e-12
wrdata RUNDIR/out.txt v(outp)
.endc
.end
