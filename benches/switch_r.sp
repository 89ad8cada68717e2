lavets bottom-plate switch time constant
* ------------------------------------------------------------------------
* switch_r.sp   bottom-plate switch R*C over the signal range
* ------------------------------------------------------------------------

.param vsig=0.8 phase1=1 acin=1

* supplies and static phases
Vdd     vdd     0       {vdd}
Vvcm    vcm     0       {vdd/2}
Vvxcm   vxcm    0       {0.2*vdd}
Vp1     p1      0       {vdd*phase1}
Vp1b    p1_b    0       {vdd*(1-phase1)}
Vp1e    p1e     0       {vdd*phase1}
Vp2     p2      0       {vdd*(1-phase1)}
Vp2b    p2_b    0       {vdd*phase1}
Vp2e    p2e     0       {vdd*(1-phase1)}
Vrst    reset   0       0
Vrstb   reset_b 0       {vdd}

* every group in the Cs role
Vrole1  role1   0       {vdd}
Vrole1b role1_b 0       0
Vrole2  role2   0       {vdd}
Vrole2b role2_b 0       0
Vrole4  role4   0       {vdd}
Vrole4b role4_b 0       0

* signal at the switch under test, held summing nodes
Vinp    vin_p   0       DC {vsig} AC {acin}
Vinn    vin_n   0       DC {vsig}
Voutp   out_p   0       DC {vsig} AC {1-acin}
Voutn   out_n   0       DC {vsig}
Vsump   sum_p   0       {0.2*vdd}
Vsumn   sum_n   0       {0.2*vdd}

* device under test
Xs      vdd 0 vin_p vin_n sum_p sum_n out_p out_n vcm vxcm reset reset_b
+       p1 p1_b p1e p2 p2_b p2e role1 role1_b role2 role2_b role4 role4_b lavets_sampler

.control
set num_threads=1
* R*C from the bottom-plate pole: Im(vsource/vbottom)/omega at 1 MHz
let worst_in = 0
let worst_in_group = 0
let worst_out = 0
let worst_out_group = 0
let points = 0
foreach state 1 0
  alterparam phase1=$state
  alterparam acin=$state
  let k = 0
  while k < 15
    let vs = 0.45 + 0.05*k
    alterparam vsig = $&vs
    reset
    ac lin 1 1meg 1meg
    if $state = 1
      let tau = imag(v(vin_p)/v(xs.bottom_p))/(2*pi*1e6)*1e9
      let tau_g1 = imag(v(vin_p)/v(xs.bottom_g1_p))/(2*pi*1e6)*1e9
      let tau_g2 = imag(v(vin_p)/v(xs.bottom_g2_p))/(2*pi*1e6)*1e9
      let tau_g4 = imag(v(vin_p)/v(xs.bottom_g4_p))/(2*pi*1e6)*1e9
    else
      let tau = imag(v(out_p)/v(xs.bottom_p))/(2*pi*1e6)*1e9
      let tau_g1 = imag(v(out_p)/v(xs.bottom_g1_p))/(2*pi*1e6)*1e9
      let tau_g2 = imag(v(out_p)/v(xs.bottom_g2_p))/(2*pi*1e6)*1e9
      let tau_g4 = imag(v(out_p)/v(xs.bottom_g4_p))/(2*pi*1e6)*1e9
    end
    set acplot = $curplot
    setplot const
    let tau = {$acplot}.tau
    let tau_g1 = {$acplot}.tau_g1
    let tau_g2 = {$acplot}.tau_g2
    let tau_g4 = {$acplot}.tau_g4
    let tau_group = tau_g1
    if tau_g2 > tau_group
      let tau_group = tau_g2
    end
    if tau_g4 > tau_group
      let tau_group = tau_g4
    end
    if tau_g1 <= 0 or tau_g2 <= 0 or tau_g4 <= 0
      let tau_group = 0
    end
    if tau <= 0 or tau_group <= 0
      echo "switch_r: no pole found at $&vs V"
      quit 1
    end
    if $state = 1
      if tau > worst_in
        let worst_in = tau
      end
      if tau_group > worst_in_group
        let worst_in_group = tau_group
      end
    else
      if tau > worst_out
        let worst_out = tau
      end
      if tau_group > worst_out_group
        let worst_out_group = tau_group
      end
    end
    let points = points + 1
    let k = k + 1
  end
end
let worst = worst_in
if worst_in_group > worst
  let worst = worst_in_group
end
if worst_out > worst
  let worst = worst_out
end
if worst_out_group > worst
  let worst = worst_out_group
end
echo "switch_rc_in_ns = $&worst_in"
echo "switch_rc_in_group_ns = $&worst_in_group"
echo "switch_rc_out_ns = $&worst_out"
echo "switch_rc_out_group_ns = $&worst_out_group"
echo "switch_rc_ns = $&worst"
echo "points = $&points"
.endc
.end
