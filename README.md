# Rufion

Rufion is a tunable gm-C bandpass filter for the SKY130 process. It selects a 5 MHz pilot tone with a loaded Q of 2.5 from a monitor-photodiode signal, and runs from a 1.62 to 1.98 V rail that it shares with digital logic. The filter is the shadow bandpass with Q-improvement of Buakaew, Narksarp and Wongtaychatham (Shadow Bandpass Filter with Q-improvement, ICEAST 2019, sections II and III.B). VDTA III and two grounded 12 pF MIM capacitors form the biquad. VDTA I feeds back the whole lowpass-minus-bandpass difference (k1 = 1), and VDTA II applies a gain of one half to the input minus that feedback (k2 = 1/2). This holds the loop product k1 k2 gm5/gm6 at one half with counts of identical transconductor units, which raises fc by the square root of 1.5 and Q to 2.45. Every VDTA is built from one folded-cascode unit of about 310 uS, so one drawn unit serves all three. A beta-multiplier constant-gm reference with a 3-bit trim biases every unit, and an NMOS source follower drives the 2 pF load.

```
             trim0..2
                |
          +-----v------+  nref, pref  +----------------+  ibk1 ibk2 ibbq ibsf iblead (10 uA each), vcm
          | rufion_ref |------------->| rufion_mirrors |-----------------------------------> blocks
          +------------+              +----------------+
in --Cc--+-- inac --> [VDTA II, k2 = 1/2] --e--> [VDTA III, biquad] -bp-+--> [rufion_buffer] --> out
         |               ^ vn   Ce on e         C1 on bp, C2 on lp      |
   Rb to vcm             | fb                      +--lp--+             |
                         +-- [VDTA I, k1 = 1]   <--------+---- bp ------+
                           Cf on fb
```

The input is AC-coupled on chip by Cc (5.5 pF) and biased at vcm through Rb (1 Mohm of res_high_po), so the photodiode's DC level never reaches the filter. Every ratio that sets the loop product is a count of identical units. A triode nfet at the grounded end of C1 and of C2 puts a zero in each integrator that cancels the units' excess phase, which the Q enhancement would otherwise turn into Q. Its gate comes from a diode at the input pair's density, so its conductance stays a fixed multiple of gm after trimming.

## Results

Every figure below comes from one run of `.ci/run` (`make test`, which runs `signoff run signoff/rufion.toml`) on a fresh clone of commit 2abdfb0 with shared/ beside it, at the four corners of signoff/corners.toml, after the trim code was set at 27 C and 1.80 V on each corner's process. The filter rows simulate the extracted netlists of the three VDTAs and the mirror bank, with the reference, the buffer and the top level as schematic (signoff prints them as met on the schematic because part of the circuit is still schematic). The headroom row always judges the schematic, because it reads devices by their schematic names. The start-up bench senses VDTA II's bias current through a replica of its NT diode on the same gate voltage, which survives extraction. The Q mismatch figure comes from 30 fixed-seed mismatch samples at tt in the same run. Rows that are not met are listed in signoff/pending.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| centre frequency (MHz) | 4.0 to 6.0 | 4.73 | 4.99 | 4.59 | 4.79 |
| Q | 2.1 to 2.9 | 2.41 | 2.47 | 2.28 | 2.39 |
| Q mismatch, sigma over mean | at most 5 % | 1.05 % | | | |
| supply rejection (dB) | at least 25 (stretch 35) | 31.8 | 30.9 | 25.4 | 31.9 |
| THD at 50 mVpp (%) | at most 1 (stretch 0.5) | 0.087 | 0.15 | 0.076 | 0.10 |
| output noise, 1 to 10 MHz (uVrms) | at most 200 | 164 | 137 | 176 | 197 |
| power (mW) | at most 2.4 | 2.37 | | | |
| start-up, slowest of 1, 10 and 100 us ramps (us) | at most 10 | 6.1 | 8.9 | 7.2 | 3.8 |
| loop product k1 k2 gm5/gm6 | 0.45 to 0.65 | 0.501 | 0.502 | 0.495 | 0.501 |
| step ringing ratio | at most 0.9 | 0.27 | 0.28 | 0.24 | 0.28 |
| X- loop phase margin (degrees) | at least 45 | 61.1 | 59.9 | 66.6 | 62.4 |
| selectivity from a supply ramp (dB) | at least 15 | 20.9 | 20.5 | 19.8 | 21.1 |
| reference drift, 1.62 to 1.98 V (%/V) | at most 6 | 0.73 | 1.24 | 1.44 | 0.47 |
| smallest saturation margin over a signal period (mV, schematic) | at least 50 | 58.0 | 47.4 | 44.9 | 47.9 |
| vdd to vcm gain (dB) | at most -45 | -35.4 | -33.6 | -27.8 | -35.7 |
| trim code | 1 to 6 | 4 | 6 | 6 | 2 |
| THD at ff, -40 C, 1.98 V (%) | at most 1 | | | | 0.26 |
| Q at ff, -40 C, 1.98 V | 2.1 to 2.9 | | | | 2.67 |
| Verilog-A model against transistors, fc (%) | at most 3 | not built | | | |

The last seven rows above the model, and the floor of 0.45 on the loop product, are the project's own. THD and Q at ff, -40 C, 1.98 V are run on the ff_hot corner taken to -40 C, because that is where the input overdrive is smallest and the units lag most against the leads after trimming. The crossings outside the four corners are recorded in doc/crossings.md. The planted faults (a swapped VDTA I input, caught by the Q row, and a mirror gate tied to the cascode-gate bus in the unit layout, caught by LVS) ran in the same CI run and were caught.

## Layout

The three VDTAs and the mirror bank are drawn as Magic Tcl scripts in layout/ on the kit's device generators, and every filter bench simulates their extracted netlists (capacitance only). The reference, the buffer and the top-level capacitors and leads stay schematic, with estimated wire loads. doc/layout.md describes the placement. The figures come from `signoff run` on each cell's configuration.

| cell | area (um2) | extracted wiring (fF) | DRC, LVS |
|---|---|---|---|
| rufion_vdta_bq | 22240 | 3002 | clean, match |
| rufion_vdta_k1 | 15856 | 2080 | clean, match |
| rufion_vdta_k2 | 22240 | 2983 | clean, match |
| rufion_mirrors | 39797 | 2684 | clean, match |

![rufion_vdta_bq](doc/rufion_vdta_bq.png)

![rufion_mirrors](doc/rufion_mirrors.png)

## Pins

| pin | direction | description |
|---|---|---|
| in | input | monitor signal from a 1 kohm source, any DC level between the rails |
| out | output | filtered pilot tone, drives 2 pF |
| trim0, trim1, trim2 | input | reference trim code, CMOS levels on vdd, trim0 the least significant bit; a higher code gives a higher fc |
| vdd | supply | 1.62 to 1.98 V, shared with digital logic |
| vss | ground | |

The blocks take their bias as currents rather than voltages. The mirror bank sources 10 uA into the `ib` pin of each block, and each block makes its own tail, fold-source and cascode gates from it, so only vcm crosses the chip as a bias voltage. The block ports are these:

| cell | topology | ports |
|---|---|---|
| rufion_vdta_k1 | VDTA I, k1 = 1, one Z and one X- unit | vp vn z xn vcm ib vdd vss |
| rufion_vdta_k2 | VDTA II, k2 = 1/2, one Z and two X- units | vp vn z xn vcm ib vdd vss |
| rufion_vdta_bq | VDTA III, Z, X- and X+ units | vp vn z xn xp vcm ib vdd vss |
| rufion_ref | beta-multiplier constant-gm reference, start-up, 3-bit trim | trim0 trim1 trim2 nref pref vdd vss |
| rufion_mirrors | cascoded PMOS mirror bank and vcm generator | nref pref ibk1 ibk2 ibbq ibsf iblead vcm vdd vss |
| rufion_buffer | NMOS source follower | in out ib vdd vss |

The X- output of each VDTA is its own pin (`xn`), tied to `z` at the top level, so that the stability bench can break that loop on the VDTA alone.

## Use

You need ngspice 45, Magic, Netgen and KLayout on PATH, Python 3 with NumPy and pytest (requirements.txt), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool, which must be installed on the machine. `signoff` runs every bench at the four corners of signoff/corners.toml with a 30-sample mismatch run for Q, checks DRC and LVS of the drawn cells, and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

    make            # draw the core, then signoff run on every configuration in signoff/
    make test       # the measurement tests, then the same (the CI command)
    make layout     # draw the three VDTAs and the mirror bank into build/gds/
    make pictures   # the layout pictures in doc/, with KLayout's Python ($PYTHON_EXE)
    make crossings  # the block and filter benches at the crossings, into doc/crossings.md

One bench at one corner runs with `make sim BENCH=ac CORNER=tt`. `make vdta` types out the three VDTA netlists from spice/gen_vdta.py. CI runs `.ci/run`, which installs what it needs, runs `make test` and prints signoff/pending. `make crossings` takes about an hour on four cores and is not part of CI.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block per file, the top level rufion.sp and the VDTA generator |
| layout/ | Magic Tcl scripts of the drawn cells, on the kit's device generators |
| benches/ | ngspice testbenches, one per sign-off bench, the block benches of the drawn cells and the shared trim search |
| scripts/ | measure.py (fc, Q, rejection, THD, noise, selectivity, ringing from wrdata files), headroom.py, crossings.py and layout_png.py |
| tests/ | pytest on synthetic records of known answer, netlist rules, and the planted faults (tests/faults/) |
| signoff/ | rufion.toml, one configuration per drawn cell, the locked limits and corners, and the pending list |
| crossings/ | the configuration of the crossings, outside CI |
| doc/ | design review, design notes, layout notes, crossings record and layout pictures |
