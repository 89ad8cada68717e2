lavets_sequencer and lavets_clkgen wake-up and power-down, hd cells
* ------------------------------------------------------------------------
* sequencer_tr.sp   synthesized sequencer with clock generator, transistors
* ------------------------------------------------------------------------

.include $ROOT/build/rtl/lavets_sequencer.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock through a kit buffer, rising at 50 ns + k * 100 ns
Vclk    clk_source 0 PULSE(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
Xclkbuf clk_source vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* power-down, enable in a clk-low half, bias_ready 150 ns later, power-down again
Venable enable       0 PWL(0 0 330n 0 330.5n {vdd} 1180n {vdd} 1180.5n 0)
Vbias   bias_ready   0 PWL(0 0 480n 0 480.5n {vdd} 1180.5n {vdd} 1181n 0)
Vspeed  speed        0 {vdd}
Vdouble double_speed 0 {vdd}

Xseq vdd vss clk enable bias_ready run reset ready lavets_sequencer
Xcg  vdd vss clk run speed double_speed reset reset_switch reset_switch_b p1 p1_b p1e p2 p2_b p2e
+    role1 role1_b role2 role2_b role4 role4_b lavets_clkgen

* switch gate loads
Cp1    p1    0 150f
Cp1b   p1_b  0 150f
Cp2    p2    0 150f
Cp2b   p2_b  0 150f
Cp1e   p1e   0 100f
Cp2e   p2e   0 100f
Crole1  role1   0 40f
Crole1b role1_b 0 40f
Crole2  role2   0 75f
Crole2b role2_b 0 75f
Crole4  role4   0 150f
Crole4b role4_b 0 150f
Creset reset_switch   0 150f
Cresb  reset_switch_b 0 150f
Cready ready   0 20f

.control
set num_threads=1
save v(vdd) v(clk) v(enable) v(bias_ready) v(run) v(reset) v(ready) v(xseq.gated_clk)
+    v(p1) v(p1e) v(p2) v(p2e) v(role1) v(role2) v(role4) v(xcg.clk_run)
* time step: 50 ps at most
tran 50p 1400n

let supply = v(vdd)[0]
let th = 0.5 * supply
let failures = 0

* wake time
let t_enable = -1
meas tran t_enable when v(enable)=$&th rise=1
let t_bias = -1
meas tran t_bias when v(bias_ready)=$&th rise=1
let t_ready = -1
meas tran t_ready when v(ready)=$&th rise=1
let t_reset = -1
meas tran t_reset when v(reset)=$&th fall=1
if t_enable eq -1 | t_bias eq -1 | t_ready eq -1 | t_reset eq -1
  let failures = failures + 1
end

* periods run in reset: clk edges after bias_ready that find run and reset high
let reset_periods = 0
foreach edge 550 650 750 850 950 1050 1150
  let t = $edge * 1e-9 - 1e-9
  let level_run = -1
  meas tran level_run find v(run) at=$&t
  let level_reset = -1
  meas tran level_reset find v(reset) at=$&t
  if level_run eq -1 | level_reset eq -1
    let failures = failures + 1
  end
  if level_run gt th & level_reset gt th
    let reset_periods = reset_periods + 1
  end
end

* reset falls on a rising clk edge
let t_edge = -1
meas tran t_edge when v(clk)=$&th rise=1 from=900n to=1000n
if t_edge eq -1
  let failures = failures + 1
end
let reset_after_edge = t_reset - t_edge

* power-down: before run rises and after enable falls, nothing moves and ready is low
let powerdown_ok = 1
let t_run = -1
meas tran t_run when v(run)=$&th rise=1
let t_disable = -1
meas tran t_disable when v(enable)=$&th fall=1
if t_run eq -1 | t_disable eq -1
  let failures = failures + 1
end
let t_start = t_run - 1e-9
let t_stop = t_disable + 10e-9
foreach line p1 p1e p2 p2e role1 role2 role4 xcg.clk_run ready run
  let peak = -1
  meas tran peak max v($line) from=1n to=$&t_start
  let peak_after = -1
  meas tran peak_after max v($line) from=$&t_stop to=1400n
  if peak eq -1 | peak_after eq -1
    let failures = failures + 1
  end
  if peak gt 0.1 * supply | peak_after gt 0.1 * supply
    let powerdown_ok = 0
    echo "moves in power-down: $line"
  end
end

* The gate lets the clk-high half in progress at enable fall finish, so the
* second window opens a half period later.
foreach window 1 2
  if $window = 1
    let t0 = 1e-9
    let t1 = t_enable
  else
    let t0 = t_disable + 50e-9
    let t1 = 1400e-9
  end
  let peak = -1
  meas tran peak max v(xseq.gated_clk) from=$&t0 to=$&t1
  if peak eq -1
    let failures = failures + 1
  end
  if peak gt 0.1 * supply
    let powerdown_ok = 0
    echo "sequencer clock runs in power-down"
  end
end

* ready never leads the fall of reset
if t_ready lt t_reset - 0.5e-9
  let powerdown_ok = 0
  echo "ready rises before reset falls"
end

if failures gt 0
  echo "error: $&failures measures found no event"
  quit 1
end
let ready_ns = (t_ready - t_enable) * 1e9
let bias_to_ready_ns = (t_ready - t_bias) * 1e9
let reset_edge_ns = reset_after_edge * 1e9
print ready_ns
print bias_to_ready_ns
print reset_periods
print reset_edge_ns
print powerdown_ok
.endc
.end
