## Headroom over a signal period

The headroom bench now judges every XM device over the last whole period of the 50 mVpp input at the measured centre frequency, after 2 us of settling, and still prints the operating-point figure as margin_dc_mv. The devices are read by their schematic paths from spice/, so the figure is always the schematic's. The worst device over the period is usually a fold source of a Z unit (xz.xmfb1, the PMOS below the output cascode), which loses about 20 mV at the signal peak against its operating point.

| corner | margin_mv | margin_dc_mv | worst device over the period |
|---|---|---|---|
| tt | 66.3 | 85.4 | xdut.xbq.xz.xmfb1 |
| ss_cold | 38.0 | 40.1 | xdut.xbq.xmb4 |
| ss_hot | -256.2 | -242.7 | xdut.xk2.xn.xmcb1 |
| ff_hot | 48.3 | 68.3 | xdut.xbq.xz.xmfb1 |

At ff_hot the operating point passes with 68 mV but the period fails with 48 mV. The signal current in the fold branch changes the vgs of the short output cascode (L = 0.35 um), so the fold node (foldb) moves with the signal and takes vds from the fold source at one peak. The fix belongs to the VDTA output stage (more vds on the fold sources or a smaller fold drop), not to the bench. At ss_cold the cascode-gate bias copy of VDTA III (xbq.xmb4) has only 40 mV at the operating point, so the period adds little there and the bias itself must change.

## Code 7 at the hot and low-rail crossings

With code 7 forced at tt, 105 C, 1.62 V and high R and C, the reference runs at 61 uA, the filter peaks at 12 MHz (the edge of the search sweep), THD is 33 % and the stability, psrr and ac benches cannot find their measures. At ff with the same conditions, fc is 9.6 MHz, Q is 0.57 and the headroom is -459 mV. The constant-gm reference scales its current with the trim code and temperature, so the overdrives grow until the cascodes leave saturation. A limit on the top code's current, or a trim range that stops short of this current, is needed before these crossings can pass.

## Bench traps

In an ngspice control block, `let a = x > 7` writes to a file named 7, because `>` and `<` are redirections there. Use `gt` and `lt` in `let`, and compare with `|` rather than `or`.

signoff refuses a corner parameter that a deck never uses, so a corner with `params = {trim_force = 7}` stops the start-up bench. The crossings script therefore forces the code with `--at trim_force=7` on every bench except start-up, which runs codes 0 and 7 itself. signoff writes its parameters again after the deck, so the `.param trim_force = -1` default in trim_search.inc is overridden as intended.

signoff also refuses a command bench that never reads `$SIGNOFF_NETLIST`. The headroom script reads it and compares its XM devices with the schematic, and it prints a note when they differ (a layout renames them), because its figures are always the schematic's.
