* Control latch function and timing testbench

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/control_latch.sp

.param vdd=1.2
.param d1_rise=0.5n d1_fall=12n d0_fall=0.5n d0_rise=12n
.param cle_rise=1n cle_fall=11n
.param rst_low=0 rst_rise=0.5n rst_fall=40n
.option method=gear reltol=1e-4

* supplies
Vdd vdd 0 {vdd}

* stimulus, XL1 is written with 1 and XL0 with 0
Vd1 d1_src 0 PWL(0 0 {d1_rise} 0 {d1_rise+0.1n} {vdd} {d1_fall} {vdd} {d1_fall+0.1n} 0)
Vd0 d0_src 0 PWL(0 {vdd} {d0_fall} {vdd} {d0_fall+0.1n} 0 {d0_rise} 0 {d0_rise+0.1n} {vdd})
Vcle cle_src 0 PWL(0 0 {cle_rise} 0 {cle_rise+0.1n} {vdd} {cle_fall} {vdd} {cle_fall+0.1n} 0)
Vrst rst_src 0 PWL(0 {vdd*(1-rst_low)} {rst_rise} {vdd*(1-rst_low)} {rst_rise+0.1n} {vdd} {rst_fall} {vdd} {rst_fall+0.1n} 0)

* latch taking a 1
XBD1 d1 d1_src vdd 0 sg13g2_buf_1
XBC1 cle1 cle_src vdd 0 sg13g2_buf_1
XBR1 rst_n1 rst_src vdd 0 sg13g2_buf_1
XL1 d1 cle1 rst_n1 q1 qn1 vdd 0 control_latch
XWQ1 q1 0 cparasitic c=40f
XWQN1 qn1 0 cparasitic c=40f
XGQ1 q1_load q1 vdd 0 sg13g2_inv_2
XGQN1 qn1_load qn1 vdd 0 sg13g2_inv_2

* latch taking a 0
XBD0 d0 d0_src vdd 0 sg13g2_buf_1
XBC0 cle0 cle_src vdd 0 sg13g2_buf_1
XBR0 rst_n0 rst_src vdd 0 sg13g2_buf_1
XL0 d0 cle0 rst_n0 q0 qn0 vdd 0 control_latch
XWQ0 q0 0 cparasitic c=40f
XWQN0 qn0 0 cparasitic c=40f
XGQ0 q0_load q0 vdd 0 sg13g2_inv_2
XGQN0 qn0_load qn0 vdd 0 sg13g2_inv_2

* start each latch holding the opposite of its data
.ic v(xl1.lq)=0 v(xl1.lqb)={vdd} v(xl1.lqg)={vdd} v(xl1.lqbg)=0
.ic v(xl0.lq)={vdd} v(xl0.lqb)=0 v(xl0.lqg)=0 v(xl0.lqbg)={vdd}

.save v(vdd) v(d1) v(d0) v(cle1) v(cle0) v(rst_n1) v(q1) v(qn1) v(q0) v(qn0)
.save v(xl1.lqg) v(xl1.lqbg) v(xl0.lqg) v(xl0.lqbg)

.control
set num_threads=1
setplot const
let steps = 10

* capture, hold against the opposite D for 28 ns, then clear both latches
echo function: capture at 11 ns, hold to 40 ns, clear to 62 ns
tran 20p 62n
meas tran vsup find v(vdd) at=1n
let half = vsup / 2
let high = 0.9 * vsup
let low = 0.1 * vsup
meas tran q1_held find v(q1) at=39.9n
meas tran qn1_held find v(qn1) at=39.9n
meas tran q0_held find v(q0) at=39.9n
meas tran qn0_held find v(qn0) at=39.9n
meas tran q1_clear find v(q1) at=61.9n
meas tran qn1_clear find v(qn1) at=61.9n
meas tran q0_clear find v(q0) at=61.9n
meas tran qn0_clear find v(qn0) at=61.9n

* output delay and settling from each gate node's mid-rail crossing
meas tran g1 when v(xl1.lqg)=$&half fall=1
meas tran q1_mid when v(q1)=$&half rise=1
meas tran q1_end when v(q1)=$&high rise=1
meas tran h1 when v(xl1.lqbg)=$&half rise=1
meas tran qn1_mid when v(qn1)=$&half fall=1
meas tran qn1_end when v(qn1)=$&low fall=1
meas tran g0 when v(xl0.lqg)=$&half rise=1
meas tran q0_mid when v(q0)=$&half fall=1
meas tran q0_end when v(q0)=$&low fall=1
meas tran h0 when v(xl0.lqbg)=$&half fall=1
meas tran qn0_mid when v(qn0)=$&half rise=1
meas tran qn0_end when v(qn0)=$&high rise=1
meas tran d1_mid when v(d1)=$&half rise=1
meas tran rst_mid when v(rst_n1)=$&half fall=1
meas tran q1_cleared when v(q1)=$&low fall=1

let captured_1 = (q1_held gt high) * (qn1_held lt low)
let captured_0 = (q0_held lt low) * (qn0_held gt high)
let cleared_from_1 = (q1_clear lt low) * (qn1_clear gt high)
let cleared_from_0 = (q0_clear lt low) * (qn0_clear gt high)
let function_checks = captured_1 + captured_0 + cleared_from_1 + cleared_from_0
let delays = 1e9 * vector(4)
let delays[0] = 1e9 * (q1_mid - g1)
let delays[1] = 1e9 * (qn1_mid - h1)
let delays[2] = 1e9 * (q0_mid - g0)
let delays[3] = 1e9 * (qn0_mid - h0)
let settles = 1e9 * vector(4)
let settles[0] = 1e9 * (q1_end - g1)
let settles[1] = 1e9 * (qn1_end - h1)
let settles[2] = 1e9 * (q0_end - g0)
let settles[3] = 1e9 * (qn0_end - h0)
let q_delay = vecmax(delays)
let q_settle = vecmax(settles)
let gate_delay = 1e9 * (g1 - d1_mid)
let clear_delay = 1e9 * (q1_cleared - rst_mid)
set lastplot = $curplot
setplot const
let vsup = {$lastplot}.vsup
let half = {$lastplot}.half
let captured_1 = {$lastplot}.captured_1
let captured_0 = {$lastplot}.captured_0
let cleared_from_1 = {$lastplot}.cleared_from_1
let cleared_from_0 = {$lastplot}.cleared_from_0
let function_checks = {$lastplot}.function_checks
let q_delay = {$lastplot}.q_delay
let q_settle = {$lastplot}.q_settle
let gate_delay = {$lastplot}.gate_delay
let clear_delay = {$lastplot}.clear_delay
destroy $lastplot
echo captured_1 = $&captured_1
echo captured_0 = $&captured_0
echo cleared_from_1 = $&cleared_from_1
echo cleared_from_0 = $&cleared_from_0
echo function_checks = $&function_checks
echo q_delay_ns = $&q_delay
echo q_settle_ns = $&q_settle
echo d_to_gate_ns = $&gate_delay
echo clear_ns = $&clear_delay

* The setup and hold searches run both latches at once, with CLE open from 1 ns to 11 ns
* and reset released, and read Q 19 ns after CLE falls.
alterparam rst_fall = 100n
alterparam d1_fall = 100n
alterparam d0_rise = 100n

* setup, D moves to the new value at 11 ns minus the trial setup
echo setup: D edge before CLE falls, bisection to 10 ps
let pass_1 = 8e-9
let fail_1 = -2e-9
let pass_0 = 8e-9
let fail_0 = -2e-9
let undecided = 0
let setup_1 = 0
let setup_0 = 0
let step = -2
while step < steps
  if step = -2
    let try_1 = pass_1
    let try_0 = pass_0
  end
  if step = -1
    let try_1 = fail_1
    let try_0 = fail_0
  end
  if step >= 0
    let try_1 = (pass_1 + fail_1) / 2
    let try_0 = (pass_0 + fail_0) / 2
  end
  let edge_1 = 11e-9 - try_1
  let edge_0 = 11e-9 - try_0
  alterparam d1_rise = $&edge_1
  alterparam d0_fall = $&edge_0
  reset
  tran 20p 30n
  meas tran end_1 find v(q1) at=29.9n
  meas tran end_0 find v(q0) at=29.9n
  meas tran cle_1 when v(cle1)=$&half fall=1
  meas tran cle_0 when v(cle0)=$&half fall=1
  meas tran data_1 when v(d1)=$&half rise=1
  meas tran data_0 when v(d0)=$&half fall=1
  set lastplot = $curplot
  setplot const
  let end_1 = {$lastplot}.end_1
  let end_0 = {$lastplot}.end_0
  let pin_1 = 1e9 * ({$lastplot}.cle_1 - {$lastplot}.data_1)
  let pin_0 = 1e9 * ({$lastplot}.cle_0 - {$lastplot}.data_0)
  destroy $lastplot
  let ok_1 = end_1 gt half
  let ok_0 = end_0 lt half
  if step = -2
    let undecided = undecided + (1 - ok_1) + (1 - ok_0)
  end
  if step = -1
    let undecided = undecided + ok_1 + ok_0
  end
  if step >= 0
    if ok_1
      let pass_1 = try_1
    else
      let fail_1 = try_1
    end
    if ok_0
      let pass_0 = try_0
    else
      let fail_0 = try_0
    end
  end
  if ok_1
    let setup_1 = pin_1
  end
  if ok_0
    let setup_0 = pin_0
  end
  echo setup step $&step: D 1 at $&try_1 s ends $&end_1 V, D 0 at $&try_0 s ends $&end_0 V
  let step = step + 1
end
if undecided > 0
  echo setup_ns = failed
  echo setup_1_ns = failed
  echo setup_0_ns = failed
else
  let setup = setup_1
  if setup_0 > setup
    let setup = setup_0
  end
  echo setup_ns = $&setup
  echo setup_1_ns = $&setup_1
  echo setup_0_ns = $&setup_0
end

* hold, D takes its value at 2 ns and leaves it at 11 ns plus the trial hold
echo hold: D edge after CLE falls, bisection to 10 ps
alterparam d1_rise = 2n
alterparam d0_fall = 2n
let pass_1 = 2e-9
let fail_1 = -8e-9
let pass_0 = 2e-9
let fail_0 = -8e-9
let undecided = 0
let hold_1 = 0
let hold_0 = 0
let step = -2
while step < steps
  if step = -2
    let try_1 = pass_1
    let try_0 = pass_0
  end
  if step = -1
    let try_1 = fail_1
    let try_0 = fail_0
  end
  if step >= 0
    let try_1 = (pass_1 + fail_1) / 2
    let try_0 = (pass_0 + fail_0) / 2
  end
  let edge_1 = 11e-9 + try_1
  let edge_0 = 11e-9 + try_0
  alterparam d1_fall = $&edge_1
  alterparam d0_rise = $&edge_0
  reset
  tran 20p 30n
  meas tran end_1 find v(q1) at=29.9n
  meas tran end_0 find v(q0) at=29.9n
  meas tran cle_1 when v(cle1)=$&half fall=1
  meas tran cle_0 when v(cle0)=$&half fall=1
  meas tran data_1 when v(d1)=$&half fall=1
  meas tran data_0 when v(d0)=$&half rise=1
  set lastplot = $curplot
  setplot const
  let end_1 = {$lastplot}.end_1
  let end_0 = {$lastplot}.end_0
  let pin_1 = 1e9 * ({$lastplot}.data_1 - {$lastplot}.cle_1)
  let pin_0 = 1e9 * ({$lastplot}.data_0 - {$lastplot}.cle_0)
  destroy $lastplot
  let ok_1 = end_1 gt half
  let ok_0 = end_0 lt half
  if step = -2
    let undecided = undecided + (1 - ok_1) + (1 - ok_0)
  end
  if step = -1
    let undecided = undecided + ok_1 + ok_0
  end
  if step >= 0
    if ok_1
      let pass_1 = try_1
    else
      let fail_1 = try_1
    end
    if ok_0
      let pass_0 = try_0
    else
      let fail_0 = try_0
    end
  end
  if ok_1
    let hold_1 = pin_1
  end
  if ok_0
    let hold_0 = pin_0
  end
  echo hold step $&step: D 1 left at $&try_1 s ends $&end_1 V, D 0 left at $&try_0 s ends $&end_0 V
  let step = step + 1
end
if undecided > 0
  echo hold_ns = failed
  echo hold_1_ns = failed
  echo hold_0_ns = failed
else
  let hold = hold_1
  if hold_0 > hold
    let hold = hold_0
  end
  echo hold_ns = $&hold
  echo hold_1_ns = $&hold_1
  echo hold_0_ns = $&hold_0
end

* recovery, XL1 with D high leaves reset at 3 ns as CLE rises, CLE falls after the trial time
echo recovery: RST_N rise to CLE fall, bisection to 10 ps
alterparam d1_rise = 0.5n
alterparam d1_fall = 100n
alterparam rst_low = 1
alterparam rst_rise = 3n
alterparam cle_rise = 3n
let pass_r = 10.2e-9
let fail_r = 0.2e-9
let undecided = 0
let recovery = 0
let step = -2
while step < steps
  if step = -2
    let try_r = pass_r
  end
  if step = -1
    let try_r = fail_r
  end
  if step >= 0
    let try_r = (pass_r + fail_r) / 2
  end
  let edge_r = 3e-9 + try_r
  alterparam cle_fall = $&edge_r
  reset
  tran 20p 30n
  meas tran end_r find v(q1) at=29.9n
  meas tran cle_r when v(cle1)=$&half fall=1
  meas tran rst_r when v(rst_n1)=$&half rise=1
  set lastplot = $curplot
  setplot const
  let end_r = {$lastplot}.end_r
  let pin_r = 1e9 * ({$lastplot}.cle_r - {$lastplot}.rst_r)
  destroy $lastplot
  let ok_r = end_r gt half
  if step = -2
    let undecided = undecided + (1 - ok_r)
  end
  if step = -1
    let undecided = undecided + ok_r
  end
  if step >= 0
    if ok_r
      let pass_r = try_r
    else
      let fail_r = try_r
    end
  end
  if ok_r
    let recovery = pin_r
  end
  echo recovery step $&step: CLE falls $&try_r s after reset, Q ends $&end_r V
  let step = step + 1
end
if undecided > 0
  echo recovery_ns = failed
else
  echo recovery_ns = $&recovery
end
.endc
.end
