# THABU

THABU is the input buffer for the SAR ADC of a SKY130 microcontroller.
It is a unity-gain two-stage Miller amplifier on the 1.8 V core rail, which it
shares with the CPU. In fast mode it settles a 0.5 V step to 1 mV within 250 ns
into the 2 pF sampling capacitor. Boost runs every current at twice the fast
value for a 2 MSPS channel (125 ns), and in low mode every current drops by ten
for slow channels.

Every current source is a PMOS on VDD biased from one line (vbp) whose
capacitance is to VDD, and every gain node is referenced to VSS. Supply ripple
then enters only through the drain conductance of the PMOS sources. The whole
path runs near weak inversion, so the mode pins scale every current while Cc
stays fixed and only the nulling resistor is switched, which keeps the pole
ratios of every speed alike. The part of the nulling resistor that every fast
and boost loop shares is a native device, whose channel resistance rises with
temperature as 1/gm of the weak-inversion pair does, so the zero keeps its
place against the crossover from -40 to 85 C. The second stage's load sits under a low-VT PMOS
cascode whose gate hangs on vbp through a resistor, so the output's swing no
longer kicks vbp and the step settles to 0.25 mV (half an LSB of 12 bits)
without a tail.

```
            iref (1 uA)            en, fast, boost
                |                     |
          +-----v------+       +------v-------+
          | thabu_bias |<----->| thabu_switch |  enable chain, bank, boost and Rz
          | PMOS bank  |  vbp  |              |  switches, clamps, output switch
          +--+------+--+       +--+--------+--+
         vbp |      | vbc         |        |
   inp --+---v------+--+  first  +v--------v--+       +--------------+  stage   +--------+
         | thabu_input |-------->| thabu_miller|<------| thabu_output |--------->| output |--+-- out
   inn --+ pfet_lvt pair|        | MIM Cc, Rz  |       | NMOS CS,     |          | switch |  |
         | NMOS mirror |         +-------------+       | cascoded load|          +--------+  |
         +-------------+                               +--------------+  (in thabu_switch)  2 pF
```

## Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | core rail, 1.62 to 1.98 V |
| vss | ground | |
| inp | input | signal, 0.1 to 0.6 V |
| inn | input | inverting input, tied to out for unity gain |
| out | output | drives the 2 pF sampling capacitor |
| iref | input | 1 uA drawn out of this pin; the pin is the vbp line |
| en | input | 1 enables, 0 powers down (CMOS level on vdd) |
| fast | input | 1 selects fast mode, 0 low mode (CMOS level on vdd) |
| boost | input | with fast at 1, 1 selects boost; ignored in low mode (CMOS level on vdd) |

| en | fast | boost | speed | every current |
|---|---|---|---|---|
| 0 | x | x | off | none (the reference only) |
| 1 | 0 | x | low | a tenth of fast |
| 1 | 1 | 0 | fast | the unit diode carries the reference |
| 1 | 1 | 1 | boost | twice fast, from a diode of two units in series |

## Blocks

| block | file | ports |
|---|---|---|
| thabu_bias | `cells/thabu_bias.spice` | vdd vss vbp vbc bank stack |
| thabu_input | `cells/thabu_input.spice` | vdd vss vbp inp inn first mirror |
| thabu_output | `cells/thabu_output.spice` | vdd vss vbp vbc first stage |
| thabu_miller | `cells/thabu_miller.spice` | first stage rmid tap vss |
| thabu_switch | `cells/thabu_switch.spice` | vdd vss en fast boost vbp bank stack first mirror rmid tap stage out |

The top level `cells/thabu.spice` joins the blocks, and the drawn macro holds
the routes between them. Each leaf is hand-written SPICE on the kit's
devices, with the reason for each size beside it. The sizes follow
`python -m thabu.size`, which applies the two-stage Miller procedure to gm/ID
tables that `make gmid` builds from the kit.

## Layout

Every block is drawn. Each has a short Magic script in `layout/` that places
the kit's devices with the generators of the kit's Magic technology and draws
its own wires, on the drawing procedures of `layout/common.tcl` (rectangles,
vias, straps, tap rings, pins). `make layout` writes `build/layout/CELL.gds`
for all five, then the macro `build/layout/thabu.gds` and its LEF abstract.

| block | contents | area | wiring |
|---|---|---|---|
| thabu_input | pair as two rows, ABBA over BAAB in units of two 15 um fingers, one dummy at each row end; twelve tail units in a row above with end dummies; mirror interdigitated in one row with end dummies; one n-well on vdd with its tap ring, one p-tap ring on vss | 1457 um2 | 251 fF |
| thabu_output | driver's eight fingers in one row with end dummies in a p-tap ring on vss; the cascode's eight fingers in a row with end dummies; sixty load units as 6 x 10 inside a ring of dummy units; one n-well on vdd for cascode and load | 1592 um2 | 249 fF |
| thabu_bias | the diode and the nine bank units in one row of W 4 um, L 1 um units, as two diffusions that each end on dummies (two on vbp beside the diode), in an n-well on vdd with its tap ring 2 um out; the 100 kohm resistor to the cascode gates as eight 12.5 um strips in series with a dummy strip at each side, in a p-tap ring on vss | 478 um2 | 60 fF |
| thabu_miller | MIM capacitor of 23.85 um with its bottom plate (metal3) on stage and its top plate on tap; the low-mode resistor as two 18 um strips and the fast resistor as one 7 um strip, parallel, with dummy strips on every open side, in a p-tap ring on vss | 792 um2 | 72 fF |
| thabu_switch | Rz switches, native Rz device and output switch in the bottom row; the remaining NMOS in a row above; every PMOS in one n-well on vdd; one p-tap ring on vss | 291 um2 | 86 fF |

Area and wiring capacitance are the `area_um2` and `wiring_fF` figures of
`signoff run` on each block's configuration (`signoff/thabu_input.toml` and so
on). Every dummy has all its terminals on one net, so LVS drops it. The rings
that tap the substrate are all vss. The bias row is two diffusions on one finger
grid, since the diode's drain strip (vbp) can't be shared with a bank unit or a
vdd dummy. Each diffusion ends on dummies, as the tail and load rows do, because
the kit's models move the threshold with the distance to the end of the
diffusion (Magic's extraction does not pass that distance on, so no bench sees
it): with its drain strip at the bare end the diode carried 1.6 times a unit's
current at the same gate voltage.

`make parasitics` prints the capacitance on each port net of each block's
extraction beside the schematic's, which has none. Inside the blocks, first has
21.3 fF in the input stage, 17.2 fF in the output stage, 1.1 fF in the Miller
network (0.3 fF of it to rmid) and 1.1 fF in the switch. rmid has 1.5 and
2.7 fF, tap 55 and 2.3 fF, and stage 64 and 1.8 fF in the Miller network and
the switch. Most of tap's and stage's is the extraction's 50.6 fF between the
capacitor's plates, so the Miller network reads 1.20 pF at tt where the
schematic has 1.15 pF. 46.3 fF of that is metal4 over metal3 where the MIM's own
top plate lies between them, which the MIM device already holds, so the
simulated Cc is about 4 % above the drawn one (`doc/design_review.rst`). The
bottom plate has 13.8 fF to the substrate on stage. vbp has 17.3 fF in the bias
block (9.0 fF of it to vdd) and 6.9 fF in the switch, with 0.007 fF from boost.

The macro `thabu` is drawn by `layout/thabu.tcl` from the five built blocks.
The input stage sits top left over the Miller network, the bias row top middle
between the tail and the load array, the switches under the bias row beside the
Miller network, and the output stage takes the full height on the right. A
p-tap ring on vss runs round the outside, 0.13 um in from the edge so that its
implant stays inside, with a metal1 vdd ring inside it, and the leaves' own
rings join them. The routes are drawn by hand:

- first is one metal3 lane from the pair's drain through the gap under the
  input stage to the Miller network's resistor and the Rz switch, then down
  under the switches, clear of the Miller plate, and along the bottom to the
  driver's gate. No stage or out route runs beside it; out and the logic pins
  cross it once each on metal2.
- inp and inn come in from the left edge side by side on metal2, 1 um apart,
  each drawn from the edge to the same point over the pair.
- vbp leaves the bias row's top strip on metal3 for the tail and the load
  array, and enters the row from below for the switches.
- stage joins the Miller plate, the output switch and the stage bus between the
  driver and the cascode, on metal4 under the switches.
- out leaves the switches at the bottom edge on metal2 1.22 um wide, and the
  logic pins beside it on metal2 tracks.
- Grounded metal3 over the tap ring along the bottom and top edges keeps a
  neighbour's metal3 off first's lane and vbp's strip.

| item | macro | budget |
|---|---|---|
| size (LEF) | 77.54 x 89.1 um | |
| area (`thabu.area_um2`) | 6908 um2 | 6000 um2 (open) |
| added to first by the routes | 11.4 fF | at most 15 fF |
| added from stage or out to first | 0.44 fF | at most 2 fF |
| added from stage or out to vbp | 0.00 fF | at most 4 fF |
| added on vbp | 5.5 fF | at most 100 fF |

The area is the figure of `signoff run signoff/thabu_macro.toml`, over the
GDS's bounding box. The capacitances are printed by
`make parasitics`, which compares the macro's extraction with the sum of the
five blocks' own (`python -m thabu.routes`). The macro is over its area budget,
which stands as an open goal in `signoff/pending`: with these blocks the input
stage shares its column with either the Miller network or the bias row, and the
other, each about 26 um wide, needs a column of its own beside the 85 um output
stage (`doc/notes.rst`).

`make layout` also writes the LEF abstract `build/lef/thabu.lef` with
`layout/lef.tcl` (Magic's `lef write -hide`, with metal3 to metal5 obstructed
over the whole macro but for the pins' ends), and `make lef` copies it to the committed view `lef/thabu.lef`, which
`signoff run signoff/thabu_macro.toml` holds to the one just built.

![Macro](doc/layout_thabu.png)

![Input stage](doc/layout_thabu_input.png) ![Output stage](doc/layout_thabu_output.png)

![Bias bank](doc/layout_thabu_bias.png) ![Miller network](doc/layout_thabu_miller.png) ![Switches](doc/layout_thabu_switch.png)

`make layout-plots` draws the plots from the built GDS with KLayout
(`KLAYOUT_PYTHON` names a Python with the klayout module, by default
`$PYTHON_EXE`).

## Results

The figures come from `signoff run signoff/thabu.toml`, which simulates the
drawn macro from its extraction (capacitance only), the five blocks and the
routes between them, at tt (1.8 V, 27 C), ss_cold, ff_hot and
ff_hot_1v62 (ff, 1.62 V, 85 C, where the pair has the least headroom). signoff
labels every row "configured" in a configuration of this kind; the run folder's
`cells.spice` holds the macro as extracted by Magic. Every row is met at all
four corners. The table is
generated by `make datasheet` from that run, and the datasheet
([doc/datasheet.md](doc/datasheet.md)) gives min, typ and max for each row,
the timing figures and the model's figures at every corner.

<!-- table: results (generated by python -m thabu.datasheet from build/signoff/thabu/spec/values.csv; do not edit) -->

| row | limit | tt | worst | source |
|---|---|---|---|---|
| function_tt | at most 250 ns | 104.4 ns | 104.4 ns (tt) | extracted macro |
| function | at most 250 ns | 104.4 ns | 117.3 ns (ss_cold) | extracted macro |
| settle_rise | at most 250 ns | 104.4 ns | 117.3 ns (ss_cold) | extracted macro |
| settle_fall | at most 250 ns | 95.87 ns | 106.1 ns (ss_cold) | extracted macro |
| gain_fast | at least 66 dB | 71.33 dB | 70.61 dB (ff_hot_1v62) | extracted macro |
| gain_low | at least 66 dB | 68.34 dB | 67.56 dB (ss_cold) | extracted macro |
| ugb_fast | at least 8 MHz | 13.89 MHz | 12.63 MHz (ff_hot_1v62) | extracted macro |
| ugb_low | at least 0.5 MHz | 1.619 MHz | 1.545 MHz (ff_hot_1v62) | extracted macro |
| pm_fast | at least 55 deg | 78.93 deg | 71.07 deg (ff_hot) | extracted macro |
| pm_low | at least 55 deg | 84.92 deg | 76.63 deg (ff_hot_1v62) | extracted macro |
| psrr_10k | at least 55 dB | 76.35 dB | 74.41 dB (ss_cold) | extracted macro |
| psrr_1m | at least 15 dB | 36.17 dB | 34.39 dB (ss_cold) | extracted macro |
| offset_sigma | at most 3 mV | 1.357 mV | 1.357 mV (tt, sigma of 30 samples) | extracted macro |
| idd_fast | at most 140 uA | 72.83 uA | 72.83 uA (tt) | extracted macro |
| idd_low | at most 14 uA | 8.096 uA | 8.096 uA (tt) | extracted macro |
| model_settle | at most 15 % | 7.636 % | 12.65 % (ff_hot) | model against extracted macro |
| noise (stretch) | at most 40 nV/rtHz | 27.99 nV/rtHz | 33.5 nV/rtHz (ff_hot_1v62) | extracted macro |
| thd (stretch) | at most -60 dBc | -88.89 dBc | -88.89 dBc (tt) | extracted macro |
| function_low_settle (project) | at most 2500 ns | 976.8 ns | 1138 ns (ss_cold) | extracted macro |
| function_track (project) | at most 5 mV | 0.1422 mV | 0.221 mV (ss_cold) | extracted macro |
| function_low_track (project) | at most 5 mV | 0.2428 mV | 0.4252 mV (ss_cold) | extracted macro |
| ugb_fast_0v1 (project) | at least 8 MHz | 11.68 MHz | 9.811 MHz (ff_hot_1v62) | extracted macro |
| ugb_low_0v1 (project) | at least 0.5 MHz | 1.505 MHz | 1.393 MHz (ff_hot_1v62) | extracted macro |
| pm_fast_0v6 (project) | at least 55 deg | 78.21 deg | 70.03 deg (ff_hot_1v62) | extracted macro |
| pm_low_0v6 (project) | at least 55 deg | 84.77 deg | 76.38 deg (ff_hot_1v62) | extracted macro |
| pd_jump (project) | at most 30 mV | 20.2 mV | 27.88 mV (ff_hot) | extracted macro |
| headroom_pair (project) | at least 50 mV | 222.2 mV | 81.72 mV (ff_hot_1v62) | extracted macro |
| headroom (project) | at least 0 mV | 37.29 mV | 26.82 mV (ff_hot) | extracted macro |
| settle_boost_rise (project) | at most 125 ns | 56.97 ns | 58.01 ns (ff_hot_1v62) | extracted macro |
| settle_boost_fall (project) | at most 125 ns | 50.21 ns | 56.58 ns (ff_hot) | extracted macro |
| settle_fine_rise (project) | at most 150 ns | 116.5 ns | 131.7 ns (ss_cold) | extracted macro |
| settle_fine_fall (project) | at most 150 ns | 109.5 ns | 121.9 ns (ss_cold) | extracted macro |
| settle_boost_fine_rise (project) | at most 125 ns | 63.36 ns | 71.27 ns (ff_hot) | extracted macro |
| settle_boost_fine_fall (project) | at most 125 ns | 59.68 ns | 67.32 ns (ff_hot_1v62) | extracted macro |
| function_boost_settle (project) | at most 125 ns | 56.98 ns | 58.02 ns (ff_hot_1v62) | extracted macro |
| function_boost_track (project) | at most 5 mV | 0.09863 mV | 0.1865 mV (ff_hot) | extracted macro |
| function_boost_ignored (project) | at most 1 mV | 0.3054 mV | 0.3626 mV (ff_hot) | extracted macro |
| gain_boost (project) | at least 66 dB | 72.53 dB | 71.28 dB (ff_hot_1v62) | extracted macro |
| ugb_boost (project) | at least 16 MHz | 22.72 MHz | 20.97 MHz (ff_hot_1v62) | extracted macro |
| ugb_boost_0v1 (project) | at least 12 MHz | 18.43 MHz | 14.83 MHz (ff_hot_1v62) | extracted macro |
| pm_boost (project) | at least 55 deg | 68.29 deg | 61.6 deg (ff_hot) | extracted macro |
| pm_boost_0v1 (project) | at least 55 deg | 71.53 deg | 68.47 deg (ff_hot) | extracted macro |
| pm_boost_0v6 (project) | at least 55 deg | 67.29 deg | 61.04 deg (ff_hot) | extracted macro |
| idd_boost (project) | at most 160 uA | 150 uA | 150 uA (tt) | extracted macro |
| boost_ratio (project) | 1.9 to 2.2 | 2.074  | 2.106  (ss_cold) | extracted macro |
| headroom_pair_boost (project) | at least 50 mV | 201.8 mV | 57.99 mV (ff_hot_1v62) | extracted macro |
| headroom_boost (project) | at least 0 mV | 21.69 mV | 9.502 mV (ff_hot) | extracted macro |
| gain_margin_fast (project) | at least 10 dB | 13.63 dB | 12.96 dB (ss_cold) | extracted macro |
| gain_margin_fast_0v1 (project) | at least 10 dB | 15.75 dB | 14.46 dB (ss_cold) | extracted macro |
| gain_margin_fast_0v6 (project) | at least 10 dB | 13.77 dB | 13.77 dB (tt) | extracted macro |
| gain_margin_low (project) | at least 10 dB | 18.13 dB | 16.94 dB (ss_cold) | extracted macro |
| gain_margin_low_0v1 (project) | at least 10 dB | 19.04 dB | 17.66 dB (ss_cold) | extracted macro |
| gain_margin_low_0v6 (project) | at least 10 dB | 18.08 dB | 17.05 dB (ss_cold) | extracted macro |
| gain_margin_boost (project) | at least 10 dB | 15.4 dB | 13.44 dB (ss_cold) | extracted macro |
| gain_margin_boost_0v1 (project) | at least 10 dB | 17.81 dB | 15.1 dB (ss_cold) | extracted macro |
| gain_margin_boost_0v6 (project) | at least 10 dB | 15.52 dB | 14.38 dB (ff_hot_1v62) | extracted macro |
| pm_fast_mismatch (project) | at least 55 deg | not run at tt | 70.82 deg (ff_hot_1v62 sample 8) | extracted macro |
| pm_fast_0v6_mismatch (project) | at least 55 deg | not run at tt | 69.44 deg (ff_hot_1v62 sample 8) | extracted macro |
| pm_boost_mismatch (project) | at least 55 deg | not run at tt | 63.56 deg (ff_hot_1v62 sample 16) | extracted macro |
| pm_boost_0v6_mismatch (project) | at least 55 deg | not run at tt | 61.39 deg (ff_hot_1v62 sample 16) | extracted macro |

<!-- end table -->

Stability is judged by phase and gain margin in every speed. The loop bench
prints the gain margin (how far the loop gain is under 0 dB where its phase
first reaches -180 degrees) at 0.1, 0.35 and 0.6 V out, and the rows
`pm_fast_mismatch`, `pm_fast_0v6_mismatch`, `pm_boost_mismatch` and
`pm_boost_0v6_mismatch` hold every one of 20 fixed-seed mismatch samples at
ss_cold and at ff_hot_1v62 to 55 degrees.

The offset sigma is that of 30 fixed-seed mismatch samples at tt. The
extracted pair is sixteen separate fingers, each with its own mismatch draw,
so it reads lower than the schematic's two devices of eight fingers (2.37 mV
from 30 samples of the present schematic, whose draws differ from those of the
earlier circuit's 1.62 mV since the instances changed). The draws fall on
other instances whenever the extracted instances change: with every block
extracted the same 30 seeds read 1.42 mV, 1.66 mV with an earlier drawing
of the bias row that had two dummies fewer, and 1.36 mV on the drawn macro. A sigma from 30 samples is itself
uncertain by about 13 %.

The drawn blocks are judged alone as well. `signoff run signoff/thabu_input.toml`
holds the first stage's transconductance at 0.35 V in with the driver as its load
(102.6 uS at tt, 94.8 uS worst at ff_hot, at least 50.3 uS for the 8 MHz row),
and `signoff run signoff/thabu_output.toml` holds the second stage's gain at
0.35 V out under the Miller network, output switch and 2 pF (36.9 dB at tt,
36.7 dB worst at ff_hot, at least 26 dB). The other three hold one property
each with a real load:

| configuration | row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| `signoff/thabu_bias.toml` | bank_boost_ratio, a mirrored unit's current in boost over fast | 2.074 | 2.106 | 2.050 | 1.9 to 2.2 |
| `signoff/thabu_miller.toml` | miller_zero, the fast-mode zero with the native Rz device | 23.0 MHz | 20.1 MHz | 27.3 MHz | 16.5 to 45 MHz |
| `signoff/thabu_switch.toml` | switch_ron, the output switch at 0.6 V out | 0.157 kohm | 0.354 kohm | 0.139 kohm | at most 0.4 kohm |
| `signoff/thabu_switch.toml` | switch_lead, the output switch opening ahead of the first clamp | 268 ps | 541 ps | 188 ps | at least 0 ps |

All five end SIGNOFF PASS with zero DRC errors in Magic and KLayout and an LVS
match. `signoff run signoff/thabu_macro.toml` judges the drawn macro as a whole
in the same way, with its LEF, and holds fast settling to 0.25 mV on the
macro's extraction alone (116.5 ns at tt, 131.7 ns at ss_cold, 91.8 ns at
ff_hot, at most 150 ns). It ends SIGNOFF OPEN, on its area goal alone.

`make crossings` runs the short benches at seven more crossings of the ranges
on the extracted macro and records every row in `doc/crossings.txt`, where all
are met. The least margins there are 67.2 dB of low-mode gain (ff, 1.62 V,
-40 C), 61.6 degrees in boost at 0.6 V out (ff, 1.98 V, -40 C), 8.8 MHz in fast
mode at 0.1 V out (ff, 1.98 V, 85 C, high passives), 12.3 dB of gain margin
(fast mode at ss, 1.62 V, 85 C) and 145.8 ns of fast settling to 0.25 mV
against 150 ns (ss, 1.62 V, 85 C). The crossings ran the loop bench's mismatch
rows too, with 20 samples at each crossing, and the worst sample keeps
61.1 degrees in boost at 0.6 V out (ff, 1.98 V, -40 C).

## Model

`thabu/model.py` predicts fast-mode settling, offset sigma, noise and supply
rejection. Its bench (`python3 -m thabu.model bench`, the `model` bench of
`signoff/thabu.toml`) simulates the blocks at the corner it is given, with
the drawn blocks extracted: the follower built from its blocks with each of
inp, mirror, first, stage and out held for AC in turn, the Miller branch, and
the input stage's noise. From these it takes the small-signal parameters of
each node at 0.1, 0.35 and 0.6 V, integrates the node equations of a step, and
compares the settling time with the transistor step that it simulates in the
same run. The pair, the mirror and the driver follow the charge-based
(EKV) law from weak into moderate inversion, each with its slope factor from
a deck that sweeps a copy of the device at its operating point. Their
gate-to-drain couplings are taken one way, as the held-node admittances show
them, and the channel charge that a device gives up follows its current. A
rising step uses the loop at 0.6 V and a falling one the loop at 0.1 V. The
driver's gate-drain capacitance and the stage's conductance follow the stage
voltage between the three levels, since both grow as the driver nears triode
at the bottom of the range. The model covers fast mode; boost is not in it yet.

The model's settling agrees with the transistors within 7.6 % at tt, 6.4 % at
ss_cold, 12.6 % at ff_hot and 11.6 % at ff_hot_1v62 (row model_settle, at most
15 %, `signoff run signoff/thabu.toml` on the extracted macro). At the ff corners the falling step reaches the 1 mV band near a plateau of
about 1 mV, which lasts while vbp recovers from its kick and which the model
leaves out, so agreement there moves by several percent with small changes of
the circuit (14 to 17 % for designs next to this one, `doc/notes.rst`). At the four corners its PSRR is within
0.06 dB of the psrr bench, its unity-gain frequency within 0.3 MHz and its
phase margin within 0.8 degree of the loop bench at 0.35 V, and its noise
within 10 % of the noise bench. Its offset sigma (1.66 mV, pair and mirror
only) is 0.31 mV above that of the 30 samples. The datasheet holds its figures
at every corner.

## Long sweeps

`make sweeps` runs what is too long for CI on the extracted macro and records
each result, failures included, in `doc/sweeps/` with the command that made it.
The records in `doc/sweeps/` were made on the circuit before the boost speed and
the cascode (two speeds, load without cascode, driver L 1 um) and have not been
run again on the present circuit, so they describe that circuit only. That run
recorded no failure. At tt:

- Over 1.62 to 1.98 V and -40 to 85 C, fast-mode settling stays between 72 and
  91 ns, the unity-gain frequency between 14.1 and 20.8 MHz (9.98 MHz at 0.1 V
  out, 85 C and 1.62 V) and the phase margin between 68.4 and 72.2 degrees
  (`vdd_temp.txt`).
- Between 0.7 and 1.3 uA of reference current the fast-mode unity-gain
  frequency runs from 10.7 to 22.9 MHz and the rising settling time from 126 to
  74 ns (`iref.txt`). At 0.7 uA the bandwidth at 0.1 V out is 8.8 MHz.
- 300 mismatch samples give an offset sigma of 1.54 mV, against 1.67 mV from
  the model (`offset.txt`).
- THD falls from -104 dBc at 0.05 V peak to -81 dBc at 0.25 V peak (`thd.txt`).
- The PSRR and noise spectra at tt, ss_cold and ff_hot are in `psrr.txt` and
  `noise.txt`, and the model's at the same corners in `model_spectra.txt`.
- The model's settling against step size and direction in both modes is in
  `model_steps.txt`. Against transistor runs of the 0.5 V steps it is within
  4.9 % and 7.6 % in fast mode and 1.1 % and 10.6 % in low mode.

Settling times near the 1 mV band move in jumps rather than trends, because a
small overshoot or a slow tail of under a millivolt decides when the output
last leaves the band.

![Function bench at tt](doc/function_tt.png)

`make plots` draws this plot and those of the datasheet from benches at tt
on the extracted macro.

## Sign-off

The project needs `signoff`, a sign-off tool installed on the build machine
and not part of the repository. It runs the benches in `benches/` at every corner of
`signoff/thabu.toml` and holds each figure to the limits of
`signoff/thabu.limits.toml`, a copy of the locked specification. For the drawn
blocks, `signoff/thabu_input.toml`, `thabu_output.toml`, `thabu_bias.toml`,
`thabu_miller.toml` and `thabu_switch.toml` run DRC in Magic and KLayout, LVS
and extraction, and a row on each block alone; `signoff/thabu_macro.toml` does
the same for the macro and checks its LEF. Its last
line is the verdict, and only SIGNOFF PASS is signed off. While open items
remain it ends with SIGNOFF OPEN.

Each configuration plants its own faults in a copy of the project: a switched
Rz short, a plain enable inverter, a bias diode of two units and a boost Rz
short that starts at first and so bypasses the native device in thabu.toml, and a tail row whose vbp bar
runs over the end dummies in thabu_input.toml, and the input pins labelled the
wrong way round at the macro's edge in thabu_macro.toml (`tests/faults/`).

## Use

ngspice, Magic, netgen, KLayout, `signoff` and the sky130A kit under `PDK_ROOT`
must be installed. The Python packages (numpy, scipy, pytest, matplotlib) come
from PyPI into `build/venv`.

```
make sim     # set up, layouts, then the function bench at tt
make test    # set up, gm/ID tables, pytest, layouts, signoff run on every configuration, open items
```

`make gmid` writes the gm/ID tables into `build/gmid/` once, `make size` prints
the size table, `make layout` builds the drawn blocks, the macro and its LEF, `make lef`
refreshes the committed LEF, `make parasitics` prints the blocks' and the
routes' capacitances, `make plots` and
`make layout-plots` redraw the plots, `make datasheet` rewrites the generated
tables of the datasheet and of this file from the last signoff run,
`make crossings` rewrites `doc/crossings.txt` and `make sweeps` the records
of `doc/sweeps/`. Design failures and their fixes are kept in `doc/notes.rst`, and
the design review in `doc/design_review.rst`.
