# MIM units too close to other metal3

With a unit pitch of 7.6 um and metal3 straps overlapping the bottom plates, Magic's full DRC of
lavets_sampler reported 560 capm.11 errors (MIM to unrelated metal3 under 1.34 um) and 840 met3.2
errors. Magic does not know that a strap painted in the parent over a plate drawn in the unit cell is the
same net, so each such strap counts as unrelated metal3, and the neighbouring unit's plate sat 0.94 um from
the MIM. The pitch is now 8.1 um, the bottom plate is reached through the generator's side metal4 strip,
every turn to metal3 lies 1.7 um from the MIM, and the first metal3 track under a row lies 1.65 um from it.
Magic's DRC of the sampler then found no error, and `signoff run signoff/lavets_core.toml --only drc`
passed on the whole core.
