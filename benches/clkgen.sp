lavets_clkgen gap, early lead and speed gating
* ------------------------------------------------------------------------
* clkgen.sp   clock generator gap, early lead and speed gating
* ------------------------------------------------------------------------

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock through a kit buffer, rising at 50 ns + k * 100 ns
Vclk    clk_source 0 PULSE(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
Xclkbuf clk_source vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* run in the first p1, off early in the last p2; speed 1 -> 0 in a p2, 0 -> 1 in a p1
Vrun   run      0 PWL(0 0 60n 0 60.5n {vdd} 905n {vdd} 905.5n 0)
Vspeed speed    0 PWL(0 {vdd} 330n {vdd} 330.5n 0 570n 0 570.5n {vdd})
Vreset reset_in 0 PWL(0 {vdd} 200n {vdd} 200.5n 0)

Xdut vdd vss clk run speed reset_in reset reset_b p1 p1_b p1e p2 p2_b p2e
+    p1g p1g_b p1eg p2g p2g_b p2eg hold hold_b lavets_clkgen

* switch gate loads
Cp1    p1    0 150f
Cp1b   p1_b  0 150f
Cp2    p2    0 150f
Cp2b   p2_b  0 150f
Cp1e   p1e   0 100f
Cp2e   p2e   0 100f
Cp1g   p1g   0 100f
Cp1gb  p1g_b 0 100f
Cp1eg  p1eg  0 100f
Cp2g   p2g   0 100f
Cp2gb  p2g_b 0 100f
Cp2eg  p2eg  0 100f
Creset reset   0 150f
Cresb  reset_b 0 150f
Chold  hold    0 100f
Choldb hold_b  0 100f

.control
set num_threads=1
save i(Vdd) v(vdd) v(clk) v(run) v(speed) v(p1) v(p1_b) v(p1e) v(p2) v(p2_b) v(p2e)
+    v(p1g) v(p1g_b) v(p1eg) v(p2g) v(p2g_b) v(p2eg) v(hold) v(hold_b) v(xdut.clk_run)
* time step: 20 ps at most
tran 20p 1050n

let supply = v(vdd)[0]
let th = 0.5 * supply
let failures = 0

* gap at two clk falls (p1 -> p2) and two clk rises (p2 -> p1), gated copies running
let nonoverlap = 1
foreach edge 200 700 250 750
  let t0 = $edge * 1e-9 - 2e-9
  let t1 = $edge * 1e-9 + 20e-9
  if $edge % 100 = 0
    set off_high = ( p1 p1e p1g p1eg )
    set off_low  = ( p1_b p1g_b )
    set on_high  = ( p2 p2e p2g p2eg )
    set on_low   = ( p2_b p2g_b )
  else
    set off_high = ( p2 p2e p2g p2eg )
    set off_low  = ( p2_b p2g_b )
    set on_high  = ( p1 p1e p1g p1eg )
    set on_low   = ( p1_b p1g_b )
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
foreach edge 200 700 250 750
  let t0 = $edge * 1e-9 - 2e-9
  let t1 = $edge * 1e-9 + 20e-9
  if $edge % 100 = 0
    set pairs = ( p1e p1 p1_b p1eg p1g p1g_b )
  else
    set pairs = ( p2e p2 p2_b p2eg p2g p2g_b )
  end
  let index = 1
  repeat 2
    let ilate = index + 1
    let ilateb = index + 2
    let t = -1
    meas tran t when v($pairs[$&index])=$&th fall=1 from=$&t0 to=$&t1
    let t_early = t
    let t = -1
    meas tran t when v($pairs[$&ilate])=$&th fall=1 from=$&t0 to=$&t1
    let t_late = t
    let t = -1
    meas tran t when v($pairs[$&ilateb])=$&th rise=1 from=$&t0 to=$&t1
    let t_late_b = t
    if t_early eq -1 | t_late eq -1 | t_late_b eq -1
      let failures = failures + 1
    end
    let lead = (t_late lt t_late_b ? t_late : t_late_b) - t_early
    let early = early lt lead ? early : lead
    let index = index + 3
  end
end

* gated pulse widths against the ungated phase, period by period across both speed changes
let gated_ok = 1
set gated   = ( p1g p1eg p1g_b p2g p2eg p2g_b )
set ungated = ( p1  p1e  p1_b  p2  p2e  p2_b )
set active_low = ( 0 0 1 0 0 1 )
set window_offset = ( -25 -25 -25 25 25 25 )
let index = 1
repeat 6
  let present = 0
  let absent = 0
  foreach start 150 250 350 450 550 650 750
    let t0 = ($start + $window_offset[$&index]) * 1e-9
    let t1 = t0 + 100e-9
    let area = -1
    meas tran area integ v($gated[$&index]) from=$&t0 to=$&t1
    let area_gated = area
    let area = -1
    meas tran area integ v($ungated[$&index]) from=$&t0 to=$&t1
    if area_gated eq -1 | area eq -1
      let failures = failures + 1
    end
    let width_gated = area_gated / supply
    let width_ungated = area / supply
    if $active_low[$&index] = 1
      let width_gated = 100e-9 - width_gated
      let width_ungated = 100e-9 - width_ungated
    end
    if width_gated lt 0.2e-9
      let absent = absent + 1
    else
      let present = present + 1
      if width_gated lt width_ungated - 1e-9
        let gated_ok = 0
        echo "runt: $gated[$&index] in the period from $start ns"
      end
    end
  end
  if present = 0 | absent = 0
    let gated_ok = 0
    echo "no speed change seen on $gated[$&index]"
  end
  let index = index + 1
end

* hold follows the retimed speed: slow from the period at 350 ns to the one at 550 ns
let hold_ok = 1
foreach probe 220 500 800
  let t = $probe * 1e-9
  let level = -1
  meas tran level find v(hold) at=$&t
  if level eq -1
    let failures = failures + 1
  end
  if $probe = 500
    let hold_ok = level gt 0.9 * supply ? hold_ok : 0
  else
    let hold_ok = level lt 0.1 * supply ? hold_ok : 0
  end
end

* nothing toggles once run is low, the clock still running
let stopped_ok = 1
foreach line p1 p1e p2 p2e p1g p1eg p2g p2eg xdut.clk_run
  let peak = -1
  meas tran peak max v($line) from=930n to=1050n
  if peak eq -1
    let failures = failures + 1
  end
  let stopped_ok = peak lt 0.1 * supply ? stopped_ok : 0
end
foreach line p1_b p2_b p1g_b p2g_b
  let trough = -1
  meas tran trough min v($line) from=930n to=1050n
  if trough eq -1
    let failures = failures + 1
  end
  let stopped_ok = trough gt 0.9 * supply ? stopped_ok : 0
end

* supply power over two fast periods, gate loads included
let supply_current = -1
meas tran supply_current avg i(Vdd) from=650n to=850n
if supply_current eq -1
  let failures = failures + 1
end

if failures gt 0
  echo "error: $&failures measures found no event"
  quit 1
end
let nonoverlap_ns = nonoverlap * 1e9
let early_ns = early * 1e9
print nonoverlap_ns
print early_ns
let power_uw = -supply_current * supply * 1e6
print power_uw
print gated_ok
print hold_ok
print stopped_ok
.endc
.end
