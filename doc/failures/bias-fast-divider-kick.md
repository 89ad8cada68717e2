# Fast reference dividers disturb vcm and vxcm

The 8 kohm fast dividers that charge the vcm and vxcm capacitors during wake first failed
three ways. Minimum-length rail switches leaked about 200 nA at ff, 1.98 V, 85 C and lifted
vxcm to 0.456 V instead of 0.396 V. Opening the rail switches with fast edges put their channel
charge on the reference capacitors (vcm +4 %, vxcm +7 % at ss), and opening them with slow
edges let one leg pull the tap before the other opened (vxcm -8 %). The rail switches now use
L = 0.5, and each fast divider reaches its reference through a small tap switch that opens
first, so no rail switch charge reaches the reference.
Shown by `signoff sim /tmp/lavets/bias.toml bias_start` at ff_1v98_85C and ss_1v62_m40C.
The fast dividers were later removed, when one stiffer divider string replaced them (bias-soft-references.md).
