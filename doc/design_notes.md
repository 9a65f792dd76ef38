# Rufion design notes

These notes keep each design failure met while the first cut was built, with its cause and its fix, and the reasons for the changes against the plan. Figures are from schematic simulations at the named corner.

## Bias by current instead of by voltage

The plan routed six bias voltages (vbn, vbnc, vbp, vbpc, vbsf and vcm) from rufion_mirrors to every block. A gate voltage carried across the chip picks up the ground and supply drop between the blocks, and the cascode gates of one block do not suit another block's current. The mirror bank now sources one 10 uA current into an `ib` pin of each block, and each block makes its own tail, fold-source and cascode gates from an NT diode. Only vcm stays a voltage, because it is the common DC level of every VDTA input and output. The ports changed as shown in the README.

VDTA III also brings out its X- output as `xn`, which the top level ties to `z`. The stability bench breaks the X- loop there, on the VDTA alone.
