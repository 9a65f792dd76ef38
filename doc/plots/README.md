# Rufion plots

These plots were drawn by `make plots` at commit 513beea. The target records every run below with `signoff sim` into build/records/, and scripts/plots.py draws the plots from those records, so you can redraw them with the same command. Transistor plots simulate the extracted netlists of the three VDTAs and the mirror bank, with the reference, the buffer and the top level as schematic. The corners are those of the sign-off, and the trim code is chosen by the trim search at 27 C and 1.80 V unless a plot says that it is forced. Every run keeps its deck (run.sp) and log (run.log) in its folder.

## Response over the trim codes

![Response over the trim codes](response_tt.png)

The response from in to out at tt for every trim code, forced in place of the trim search, from the ac bench deck (transistors, extracted core).

The run was recorded with this command:

```
signoff sim -j 1 --samples 0 records/rufion_plots.toml response --corner tt --at trim_force=0,1,2,3,4,5,6,7 --out build/records/response_tt
```

## Supply rejection

![Supply rejection](supply_rejection.png)

The passband gain at fc less the gain from vdd to out, from 100 kHz to 20 MHz, at the four corners with the code chosen by the trim search. Its least value is the supply rejection figure of the psrr bench (transistors, extracted core).

The runs were recorded with these commands:

```
signoff sim -j 1 --samples 0 records/rufion_plots.toml psrr --corner tt --out build/records/psrr_tt
signoff sim -j 1 --samples 0 records/rufion_plots.toml psrr --corner ss_cold --out build/records/psrr_ss_cold
signoff sim -j 1 --samples 0 records/rufion_plots.toml psrr --corner ss_hot --out build/records/psrr_ss_hot
signoff sim -j 1 --samples 0 records/rufion_plots.toml psrr --corner ff_hot --out build/records/psrr_ff_hot
```

## Output noise

![Output noise](noise_density.png)

The noise density at out from 1 to 10 MHz at the four corners, with its integral over that band in the legend (transistors, extracted core).

The runs were recorded with these commands:

```
signoff sim -j 1 --samples 0 records/rufion_plots.toml noise --corner tt --out build/records/noise_tt
signoff sim -j 1 --samples 0 records/rufion_plots.toml noise --corner ss_cold --out build/records/noise_ss_cold
signoff sim -j 1 --samples 0 records/rufion_plots.toml noise --corner ss_hot --out build/records/noise_ss_hot
signoff sim -j 1 --samples 0 records/rufion_plots.toml noise --corner ff_hot --out build/records/noise_ff_hot
```

## Step response

![Step response](step_tt.png)

The output after a 10 mV step at in through 1 kohm at tt, with the trimmed code (transistors, extracted core).

The run was recorded with this command:

```
signoff sim -j 1 --samples 0 records/rufion_plots.toml step --corner tt --out build/records/step_tt
```

## Start-up

![Start-up](startup_tt.png)

VDTA II's bias current (ibk2, sensed through a replica of its NT diode) and vdd on 1, 10 and 100 us supply ramps at tt, for trim codes 0 and 7. The deck benches/records/startup_trace.sp holds the circuit of the start-up bench without its steady-supply pair, and it judges nothing (transistors, extracted core).

The run was recorded with this command:

```
signoff sim -j 1 --samples 0 records/rufion_plots.toml startup_trace --corner tt --at ramp=1u,10u,100u --out build/records/startup_trace_tt
```

## THD against amplitude

![THD against amplitude](thd_model.png)

THD at out against the input amplitude, from the Verilog-A model at tt, ss_cold, ss_hot, ff_hot.

## Layout

The drawn cells are shown from their GDS, written by Magic (`make layout`) and drawn with KLayout by `make pictures` (scripts/layout_png.py) in the same run at commit 513beea.

![rufion_vdta_bq](../rufion_vdta_bq.png)

![rufion_vdta_k1](../rufion_vdta_k1.png)

![rufion_vdta_k2](../rufion_vdta_k2.png)

![rufion_mirrors](../rufion_mirrors.png)
