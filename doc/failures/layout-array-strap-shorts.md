# Capacitor straps shorted across the array's tracks

The first array drew each top plate's strap on metal4 straight up to its metal4 track and each bottom
plate's strap on metal3 straight down to its metal3 track. A strap on its way to a far track crossed the
nearer tracks on its own layer, so `signoff extract signoff/lavets.toml lavets_sampler` reported the ports
vss and sum_p, vss and sum_n, and out_p and out_n shorted. Each strap now changes layer before it meets a
track of another net: a top strap turns down to metal3 above its row and comes back up to metal4 at its
own track, a bottom strap leaves on the plate's side metal4 strip and runs on metal2 to its metal3 track.
After the change the same command matched the schematic.
