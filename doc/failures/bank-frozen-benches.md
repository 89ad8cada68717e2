# Frozen-core benches on the four-speed bank

`.ci/run` on a clean clone of revision 755067e (leaves extracted) ended in SIGNOFF PASS for
signoff/lavets_core.toml and SIGNOFF FAIL for signoff/lavets.toml, with 24 of 27 spec items
passed. Every transient row met its limit. Three frozen-core runs gave no value:

| Bench     | Corner       | What the log shows                                                        |
|-----------|--------------|---------------------------------------------------------------------------|
| noise     | tt           | ngspice: the role-switch term names `onoise_total.m.xsampler.xmtopsroleg1p...` and 71 more vectors that do not exist |
| ota_loop  | ss_1v62_m40C | the p2 operating point fails (gmin and source stepping both fail), op_error_mv_p2 = 1380.63, so ugf is not found |
| cmfb_loop | ss_1v62_m40C | the same failed p2 operating point                                        |

The noise bench's role-switch term sums ngspice's per-device noise totals of the 36 role
switches by their schematic names. It ran only with `--schematic` while it was written. With
the leaves extracted, signoff renumbers the devices, so those names are gone and the term must
come from something that survives extraction.

In the frozen p2 state every group in the integrating role has both gates of its input series
pair off (the p1 gate and the role gate), so the node between them has no DC path. At tt the
operating point still converged (ota_loop p2 at tt: op_error_mv_p2 0.0012), and at ss_1v62_m40C
it did not. That the floating series nodes cause it is the likely reading, and it was not run
apart.

Fix for the loop benches: ota_loop.sp and cmfb_loop.sp set `.option rshunt=1e12`, a 1 Tohm
shunt from every node to ground, a thousand times weaker than the summing-node bleeds. `signoff
sim signoff/lavets.toml ota_loop cmfb_loop --corner ss_1v62_m40C` on the branch after 755067e
(leaves extracted) then gave op_error_mv_p2 0.055 and phase margins of 83.4 and 67.0 degrees, and the same
benches at tt and ff_1v98_85C gave 84.7 and 84.7 degrees (OTA) and 82.5 and 85.7 degrees (CMFB).

Fix for the noise bench: the deck writes the per-device totals of both noise runs to
noise_hold.raw and noise_sum.raw, and tools/noise_roles.tcl picks the role switches from the
run's cells.spice by their gate nets (role1 to role4_b), which survive extraction, and checks
that their widths add up to the 210 um of the schematic (G4's 16 um p-channel switches extract
as two fingers each, 40 devices against 36). With the leaves extracted the frozen p1 operating
point was also 508 mV off until the deck took the same 1 Tohm shunt. `signoff sim
signoff/lavets.toml noise --corner tt` then gave output_uv 225.8 (limit 500), op_error_mv
0.002 and a role-switch term of 36.4 uV.
