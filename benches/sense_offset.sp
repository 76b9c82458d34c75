* Sense amplifier input offset

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/sense_amp.sp

.param vdd=1.2
.param split=0
.option method=gear reltol=1e-4

* supplies
Vdd vdd 0 {vdd}

* bitlines, the higher one stays at VDD as in a read
Vbl bl_src 0 {vdd+min(split,0)}
Vblb blb_src 0 {vdd-max(split,0)}
Rbl bl_src bl 20k
Rblb blb_src blb 20k
XCBL bl 0 cparasitic c=60f
XCBLB blb 0 cparasitic c=60f

* sense enable
Vsae sae_src 0 PWL(0 0 1.95n 0 2.05n {vdd})
Xsaebuf sae sae_src vdd 0 sg13g2_buf_1

* isolation rises with the sense enable, as on a read
Xsa bl blb sae sae q vdd 0 sense_amp
Xload ff_q ff_qn 0 q vdd vdd 0 sg13g2_dfrbp_1
.ic v(xsa.oq)={vdd} v(xsa.oqg)=0 v(xsa.oqb)=0 v(xsa.oqbg)={vdd}

.save v(xsa.sn) v(xsa.snb)

.control
set num_threads=1
setplot const
let undecided = 0
let vdd_half = 0.6

* check that the end points fall opposite ways
alterparam split = -0.15
reset
tran 5p 3n
meas tran side find v(xsa.sn) at=2.9n
set lastplot = $curplot
setplot const
let side_low = {$lastplot}.side
destroy $lastplot
alterparam split = 0.15
reset
tran 5p 3n
meas tran side find v(xsa.sn) at=2.9n
set lastplot = $curplot
setplot const
let side_high = {$lastplot}.side
destroy $lastplot
if side_low > vdd_half
  let undecided = 1
end
if side_high < vdd_half
  let undecided = 1
end
echo end points: SN at $&side_low V and $&side_high V

* bisect ten times, SN high means BL was read as the higher bitline
let low = -0.15
let high = 0.15
let step = 0
while step < 10
  let middle = (low + high) / 2
  alterparam split = $&middle
  reset
  tran 5p 3n
  meas tran side find v(xsa.sn) at=2.9n
  set lastplot = $curplot
  setplot const
  let side_now = {$lastplot}.side
  destroy $lastplot
  if side_now > vdd_half
    let high = middle
  else
    let low = middle
  end
  echo step $&step: split $&middle V, SN $&side_now V
  let step = step + 1
end

if undecided = 1
  echo sa_offset_mv = failed
  echo sa_offset_abs_mv = failed
else
  let offset = 1000 * (low + high) / 2
  let offset_abs = abs(offset)
  echo sa_offset_mv = $&offset
  echo sa_offset_abs_mv = $&offset_abs
end
.endc
.end
