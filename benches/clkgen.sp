lavets_clkgen gap, early lead and role lines
* ------------------------------------------------------------------------
* clkgen.sp   clock generator gap, early lead and role lines
* ------------------------------------------------------------------------

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock through a kit buffer, rising at 50 ns + k * 100 ns, falling at k * 100 ns
Vclk    clk_source 0 PULSE(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
Xclkbuf clk_source vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* run in the first p1 and off early in the last p2. Reset is released 10 ns
* into a p1, later than the sequencer does it, so that the role clock's
* extra edge at the release falls while p1 is high.
Vrun   run      0 PWL(0 0 60n 0 60.5n {vdd} 2605n {vdd} 2605.5n 0)
Vreset reset_in 0 PWL(0 {vdd} 460n {vdd} 460.5n 0)

* Codes (speed, double_speed) 11 and 00 in reset, then every change between
* the four codes once: 01 00 10 00 11 01 10 01 11 10 11 00. The change to 00
* at 375 ns is sampled on the fall at 400 ns, so the first period after the
* release still runs at 11. Each later change is placed against the clk fall
* that samples it: inside p1 (575, 1275, 1975 ns), just before a fall (699.8,
* 1399.8), just before and just after a rise (849.8, 1549.8, 950.2, 1650.2),
* just after a fall (1800.2), and split across a fall (1099.8 and 1100.2,
* 2099.8 and 2100.2), which gives one period of the code between.
Vspeed  speed        0 PWL(0 {vdd} 375n {vdd} 375.2n 0
+                          849.8n 0 850n {vdd} 950.2n {vdd} 950.4n 0
+                          1099.8n 0 1100n {vdd} 1275n {vdd} 1275.2n 0
+                          1399.8n 0 1400n {vdd} 1549.8n {vdd} 1550n 0
+                          1650.2n 0 1650.4n {vdd} 2100.2n {vdd} 2100.4n 0)
Vdouble double_speed 0 PWL(0 {vdd} 375n {vdd} 375.2n 0
+                          575n 0 575.2n {vdd} 699.8n {vdd} 700n 0
+                          1100.2n 0 1100.4n {vdd} 1399.8n {vdd} 1400n 0
+                          1549.8n 0 1550n {vdd} 1800.2n {vdd} 1800.4n 0
+                          1975n 0 1975.2n {vdd} 2099.8n {vdd} 2100n 0)

Xdut vdd vss clk run speed double_speed reset_in reset reset_b p1 p1_b p1e p2 p2_b p2e
+    role1 role1_b role2 role2_b role4 role4_b lavets_clkgen

* switch gate loads, wiring included
Cp1     p1      0 150f
Cp1b    p1_b    0 150f
Cp2     p2      0 150f
Cp2b    p2_b    0 150f
Cp1e    p1e     0 100f
Cp2e    p2e     0 100f
Creset  reset   0 150f
Cresb   reset_b 0 150f
Crole1  role1   0 40f
Crole1b role1_b 0 40f
Crole2  role2   0 75f
Crole2b role2_b 0 75f
Crole4  role4   0 150f
Crole4b role4_b 0 150f

.control
set num_threads=1
save i(Vdd) v(vdd) v(clk) v(run) v(speed) v(double_speed) v(p1) v(p1_b) v(p1e) v(p2) v(p2_b) v(p2e)
+    v(role1) v(role1_b) v(role2) v(role2_b) v(role4) v(role4_b) v(xdut.clk_run)
* time step: 20 ps at most
tran 20p 2750n

let supply = v(vdd)[0]
let th = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply
let failures = 0
let t_run_on = 60.5e-9
let t_release = 460.5e-9
let t_run_off = 2605e-9

* gap at two clk falls (p1 -> p2) and two clk rises (p2 -> p1)
let nonoverlap = 1
foreach edge 600 1600 650 1650
  let t0 = $edge * 1e-9 - 2e-9
  let t1 = $edge * 1e-9 + 20e-9
  if $edge % 100 = 0
    set off_high = ( p1 p1e )
    set off_low  = ( p1_b )
    set on_high  = ( p2 p2e )
    set on_low   = ( p2_b )
  else
    set off_high = ( p2 p2e )
    set off_low  = ( p2_b )
    set on_high  = ( p1 p1e )
    set on_low   = ( p1_b )
  end
  let last_off = 0
  let first_on = 1
  foreach line $off_high
    let t = -1
    meas tran t when v($line)=$&th fall=1 from=$&t0 to=$&t1
    if t eq -1
      let failures = failures + 1
    end
    let last_off = last_off gt t ? last_off : t
  end
  foreach line $off_low
    let t = -1
    meas tran t when v($line)=$&th rise=1 from=$&t0 to=$&t1
    if t eq -1
      let failures = failures + 1
    end
    let last_off = last_off gt t ? last_off : t
  end
  foreach line $on_high
    let t = -1
    meas tran t when v($line)=$&th rise=1 from=$&t0 to=$&t1
    if t eq -1
      let failures = failures + 1
    end
    let first_on = first_on lt t ? first_on : t
  end
  foreach line $on_low
    let t = -1
    meas tran t when v($line)=$&th fall=1 from=$&t0 to=$&t1
    if t eq -1
      let failures = failures + 1
    end
    let first_on = first_on lt t ? first_on : t
  end
  let gap = first_on - last_off
  let nonoverlap = nonoverlap lt gap ? nonoverlap : gap
end

* early copy against both halves of its bottom-plate gate, at the end of each phase
let early = 1
foreach edge 600 1600 650 1650
  let t0 = $edge * 1e-9 - 2e-9
  let t1 = $edge * 1e-9 + 20e-9
  if $edge % 100 = 0
    set pair = ( p1e p1 p1_b )
  else
    set pair = ( p2e p2 p2_b )
  end
  let t = -1
  meas tran t when v($pair[1])=$&th fall=1 from=$&t0 to=$&t1
  let t_early = t
  let t = -1
  meas tran t when v($pair[2])=$&th fall=1 from=$&t0 to=$&t1
  let t_late = t
  let t = -1
  meas tran t when v($pair[3])=$&th rise=1 from=$&t0 to=$&t1
  let t_late_b = t
  if t_early eq -1 | t_late eq -1 | t_late_b eq -1
    let failures = failures + 1
  end
  let lead = (t_late lt t_late_b ? t_late : t_late_b) - t_early
  let early = early lt lead ? early : lead
end

* Every role-line crossing of mid-supply while running. The line must be
* within 10 % of its final level before the next rise of p1e, and must not
* cross while p1e or p1 is above 10 % of the supply.
let margin = 1
let role_glitches = 0
let role_changes = 0
let last = length(time) - 1
let window = (time gt t_run_on) & (time lt t_run_off)
let inside = window[1,last]
foreach line role1 role1_b role2 role2_b role4 role4_b

  * crossings counted on the samples first, so that each measure finds its event
  let above = v($line) gt th
  let before = above[0,last-1]
  let after = above[1,last]
  let rises = floor(mean((after gt before) & inside) * last + 0.5)
  let falls = floor(mean((after lt before) & inside) * last + 0.5)

  foreach rising 1 0
    let count = $rising ? rises : falls
    let n = 1
    while n le count
      let tc = -1
      if $rising
        meas tran tc when v($line)=$&th rise=$&n from=$&t_run_on to=$&t_run_off
      else
        meas tran tc when v($line)=$&th fall=$&n from=$&t_run_on to=$&t_run_off
      end
      if tc eq -1
        let failures = failures + 1
      else
        let role_changes = role_changes + 1
        let t_window = tc + 50e-9
        let ts = -1
        if $rising
          meas tran ts when v($line)=$&high rise=last from=$&tc to=$&t_window
        else
          meas tran ts when v($line)=$&low fall=last from=$&tc to=$&t_window
        end
        let tp = -1
        meas tran tp when v(p1e)=$&th rise=1 from=$&tc
        let level_p1 = -1
        meas tran level_p1 find v(p1) at=$&tc
        let level_p1e = -1
        meas tran level_p1e find v(p1e) at=$&tc
        if ts eq -1 | tp eq -1 | level_p1 eq -1 | level_p1e eq -1
          let failures = failures + 1
        end
        let change_margin = tp - ts
        let margin = margin lt change_margin ? margin : change_margin
        if level_p1 gt low | level_p1e gt low
          let role_glitches = role_glitches + 1
          echo "role glitch: $line at $&tc"
        end
      end
      let n = n + 1
    end
  end
end

* 8, 10 and 8 changes on role1, role2 and role4 and as many on each complement
if role_changes ne 52
  echo "error: $&role_changes role-line changes seen, 52 expected"
  let failures = failures + 1
end

* Role lines against the pins. The p1 that starts at the rise 50 + k * 100 ns
* runs at the code sampled on the clk fall at k * 100 - 100 ns; a pin that
* moves within 1 ns of that fall may be taken either way.
set lines    = ( role1 role1_b role2 role2_b role4 role4_b )
set weights  = ( 1 1 2 2 4 4 )
set inverted = ( 0 1 0 1 0 1 )
let role_errors = 0
let k = 2
while k le 25
  let t_sample = k * 100e-9 - 100e-9
  let t_before = t_sample - 1e-9
  let t_after = t_sample + 1e-9
  let t_read = k * 100e-9 + 75e-9
  let s0 = -1
  meas tran s0 find v(speed) at=$&t_before
  let s1 = -1
  meas tran s1 find v(speed) at=$&t_after
  let d0 = -1
  meas tran d0 find v(double_speed) at=$&t_before
  let d1 = -1
  meas tran d1 find v(double_speed) at=$&t_after
  if s0 eq -1 | s1 eq -1 | d0 eq -1 | d1 eq -1
    let failures = failures + 1
  end
  let s0 = s0 gt th
  let s1 = s1 gt th
  let d0 = d0 gt th
  let d1 = d1 gt th
  let index = 1
  repeat 6
    let level = -1
    meas tran level find v($lines[$&index]) at=$&t_read
    if level eq -1
      let failures = failures + 1
    end
    let state = level gt th
    let stuck = level gt low & level lt high
    let match = 0
    foreach s 0 1
      foreach d 0 1
        let sv = $s ? s1 : s0
        let dv = $d ? d1 : d0
        let want = sv & dv
        if $weights[$&index] = 1
          let want = sv | dv
        end
        if $weights[$&index] = 2
          let want = sv
        end
        if $inverted[$&index] = 1
          let want = 1 - want
        end
        if state eq want
          let match = 1
        end
      end
    end
    if match eq 0 | stuck
      let role_errors = role_errors + 1
      echo "role error: $lines[$&index] in the p1 from $&t_read"
    end
    let index = index + 1
  end
  let k = k + 1
end

* p2 family held off while reset is high
let reset_hold_ok = 1
foreach line p2 p2e
  let peak = -1
  meas tran peak max v($line) from=$&t_run_on to=$&t_release
  if peak eq -1
    let failures = failures + 1
  end
  let reset_hold_ok = peak lt low ? reset_hold_ok : 0
end
let trough = -1
meas tran trough min v(p2_b) from=$&t_run_on to=$&t_release
if trough eq -1
  let failures = failures + 1
end
let reset_hold_ok = trough gt high ? reset_hold_ok : 0

* nothing toggles once run is low, the clock still running, and every group integrates
let stopped_ok = 1
foreach line p1 p1e p2 p2e role1 role2 role4 xdut.clk_run
  let peak = -1
  meas tran peak max v($line) from=2630n to=2750n
  if peak eq -1
    let failures = failures + 1
  end
  let stopped_ok = peak lt low ? stopped_ok : 0
end
foreach line p1_b p2_b role1_b role2_b role4_b
  let trough = -1
  meas tran trough min v($line) from=2630n to=2750n
  if trough eq -1
    let failures = failures + 1
  end
  let stopped_ok = trough gt high ? stopped_ok : 0
end

* supply power over two periods at a steady code, gate loads included
let supply_current = -1
meas tran supply_current avg i(Vdd) from=2350n to=2550n
if supply_current eq -1
  let failures = failures + 1
end

if failures gt 0
  echo "error: $&failures measures found no event"
  quit 1
end
let nonoverlap_ns = nonoverlap * 1e9
let early_ns = early * 1e9
let role_margin_ns = margin * 1e9
let power_uw = -supply_current * supply * 1e6
print nonoverlap_ns
print early_ns
print role_margin_ns
print role_glitches
print role_changes
print role_errors
print power_uw
print reset_hold_ok
print stopped_ok
.endc
.end
