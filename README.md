# THABU

THABU is a two-speed input buffer for the SAR ADC of a SKY130 microcontroller.
It is a unity-gain two-stage Miller amplifier on the 1.8 V core rail, which it
shares with the CPU. In fast mode it settles a 0.5 V step to 1 mV within 250 ns
into the 2 pF sampling capacitor. In low mode every current drops by ten for
slow channels.

Every current source is a PMOS on VDD biased from one line (vbp) whose
capacitance is to VDD, and every gain node is referenced to VSS. Supply ripple
then enters only through the drain conductance of the PMOS sources. The whole
path runs near weak inversion, so the mode pin scales every current by ten
while Cc stays fixed and only the nulling resistor is switched, which keeps the
pole ratios of both modes alike.

```
            iref (1 uA)            en, fast
                |                     |
          +-----v------+       +------v-------+
          | thabu_bias |<----->| thabu_switch |  enable chain, bank and Rz switches,
          | PMOS bank  |  vbp  |              |  clamps, output switch
          +-----+------+       +--+--------+--+
                | vbp             |        |
   inp --+------v------+  first  +v--------v--+       +--------------+  stage   +--------+
         | thabu_input |-------->| thabu_miller|<------| thabu_output |--------->| output |--+-- out
   inn --+ pfet_lvt pair|        | MIM Cc, Rz  |       | NMOS CS,     |          | switch |  |
         | NMOS mirror |         +-------------+       | PMOS load    |          +--------+  |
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

## Blocks

| block | file | ports |
|---|---|---|
| thabu_bias | `cells/thabu_bias.spice` | vdd vbp bank |
| thabu_input | `cells/thabu_input.spice` | vdd vss vbp inp inn first mirror |
| thabu_output | `cells/thabu_output.spice` | vdd vss vbp first stage |
| thabu_miller | `cells/thabu_miller.spice` | first stage rmid vss |
| thabu_switch | `cells/thabu_switch.spice` | vdd vss en fast vbp bank first mirror rmid stage out |

The top level `cells/thabu.spice` joins the blocks and carries estimated loads
for the routes between them. Each leaf is hand-written SPICE on the kit's
devices, with the reason for each size beside it. The sizes follow
`python -m thabu.size`, which applies the two-stage Miller procedure to gm/ID
tables that `make gmid` builds from the kit.

## Layout

The amplifier core is drawn. Each drawn block has a short Magic script in
`layout/` that places the kit's devices with the generators of the kit's Magic
technology and draws its own wires. `make layout` writes `build/layout/CELL.gds`.

| block | contents | area | wiring |
|---|---|---|---|
| thabu_input | pair as two rows, ABBA over BAAB in units of two 15 um fingers, one dummy at each row end; twelve tail units in a row above with end dummies; mirror interdigitated in one row with end dummies; one n-well on vdd with its tap ring, one p-tap ring on vss | 1457 um2 | 249 fF |
| thabu_output | driver's eight fingers in one row with end dummies in a p-tap ring on vss; sixty load units as 6 x 10 inside a ring of dummy units, one n-well on vdd | 1295 um2 | 198 fF |

Area and wiring capacitance are the `area_um2` and `wiring_fF` figures of
`signoff run signoff/thabu_input.toml` and `signoff/thabu_output.toml`. Every
dummy has all its terminals on one supply, so LVS drops it. Only the mirror's
ring and the driver's ring tap the substrate, and both are vss.

The extraction puts 21.3 fF on first inside the input stage and 21.9 fF inside
the output stage, 31.7 fF on mirror, 63.4 fF on stage and 71.7 fF on vbp (60.5
of it among the load units). In `cells/thabu.spice` the loads on vbp, mirror
and stage now stand only for the routes between blocks (10, 5 and 10 fF at
about 0.1 fF/um). The loads on first (10 fF), out (30 fF) and rmid (5 fF) stay,
since those nets run between undrawn blocks or to the pin.

![Input stage](doc/layout_thabu_input.png) ![Output stage](doc/layout_thabu_output.png)

`make layout-plots` draws the plots from the built GDS with KLayout
(`KLAYOUT_PYTHON` names a Python with the klayout module, by default
`$PYTHON_EXE`).

## Results

The figures come from `signoff run signoff/thabu.toml`, which simulates
thabu_input and thabu_output from their extracted layouts (capacitance only)
and thabu_bias, thabu_miller and thabu_switch from their schematics, at tt
(1.8 V, 27 C), ss_cold, ff_hot and ff_hot_1v62 (ff, 1.62 V, 85 C, where the pair
has the least headroom). signoff labels every row "schematic", since three
blocks stay schematic. Every row is met at all four corners. The table is
generated by `make datasheet` from that run, and the datasheet
([doc/datasheet.md](doc/datasheet.md)) gives min, typ and max for each row,
the timing figures and the model's figures at every corner.

<!-- table: results (generated by python -m thabu.datasheet from build/signoff/thabu/spec/values.csv; do not edit) -->

| row | limit | tt | worst | source |
|---|---|---|---|---|
| function_tt | at most 250 ns | 90.85 ns | 90.85 ns (tt) | extracted core |
| function | at most 250 ns | 90.85 ns | 106.6 ns (ss_cold) | extracted core |
| settle_rise | at most 250 ns | 90.81 ns | 106.6 ns (ss_cold) | extracted core |
| settle_fall | at most 250 ns | 78.45 ns | 93.59 ns (ss_cold) | extracted core |
| gain_fast | at least 66 dB | 71.7 dB | 70.98 dB (ff_hot_1v62) | extracted core |
| gain_low | at least 66 dB | 68.43 dB | 67.45 dB (ss_cold) | extracted core |
| ugb_fast | at least 8 MHz | 16.12 MHz | 13.96 MHz (ff_hot_1v62) | extracted core |
| ugb_low | at least 0.5 MHz | 1.853 MHz | 1.752 MHz (ff_hot_1v62) | extracted core |
| pm_fast | at least 55 deg | 71.13 deg | 62.21 deg (ff_hot_1v62) | extracted core |
| pm_low | at least 55 deg | 77.22 deg | 68.35 deg (ff_hot_1v62) | extracted core |
| psrr_10k | at least 55 dB | 73.79 dB | 72.96 dB (ss_cold) | extracted core |
| psrr_1m | at least 15 dB | 33.56 dB | 32.84 dB (ss_cold) | extracted core |
| offset_sigma | at most 3 mV | 1.316 mV | 1.316 mV (tt, sigma of 30 samples) | extracted core |
| idd_fast | at most 140 uA | 73.51 uA | 73.51 uA (tt) | extracted core |
| idd_low | at most 14 uA | 8.306 uA | 8.306 uA (tt) | extracted core |
| model_settle | at most 15 % | 6.886 % | 12.14 % (ff_hot_1v62) | model against extracted core |
| noise (stretch) | at most 40 nV/rtHz | 28.16 nV/rtHz | 33.66 nV/rtHz (ff_hot_1v62) | extracted core |
| thd (stretch) | at most -60 dBc | -87.94 dBc | -87.94 dBc (tt) | extracted core |
| function_low_settle (project) | at most 2500 ns | 786 ns | 959.1 ns (ss_cold) | extracted core |
| function_track (project) | at most 5 mV | 0.2375 mV | 0.4987 mV (ff_hot_1v62) | extracted core |
| function_low_track (project) | at most 5 mV | 0.3105 mV | 0.4008 mV (ss_cold) | extracted core |
| ugb_fast_0v1 (project) | at least 8 MHz | 12.3 MHz | 9.995 MHz (ff_hot_1v62) | extracted core |
| ugb_low_0v1 (project) | at least 0.5 MHz | 1.671 MHz | 1.531 MHz (ff_hot_1v62) | extracted core |
| pm_fast_0v6 (project) | at least 55 deg | 70.53 deg | 60.77 deg (ff_hot_1v62) | extracted core |
| pm_low_0v6 (project) | at least 55 deg | 76.95 deg | 67.96 deg (ff_hot_1v62) | extracted core |
| pd_jump (project) | at most 30 mV | 15.34 mV | 21.35 mV (ff_hot) | extracted core |
| headroom_pair (project) | at least 50 mV | 218.3 mV | 75.32 mV (ff_hot_1v62) | extracted core |
| headroom (project) | at least 0 mV | 32.81 mV | 21.86 mV (ff_hot) | extracted core |

<!-- end table -->

The offset sigma is that of 30 fixed-seed mismatch samples at tt. The
extracted pair is sixteen separate fingers, each with its own mismatch draw,
so it reads lower than the schematic's two devices of eight fingers (1.62 mV
in the run before the layout).

The drawn blocks are judged alone as well. `signoff run signoff/thabu_input.toml`
holds the first stage's transconductance at 0.35 V in with the driver as its load
(102.6 uS at tt, 94.8 uS worst at ff_hot, at least 50.3 uS for the 8 MHz row),
and `signoff run signoff/thabu_output.toml` holds the second stage's gain at
0.35 V out under the Miller network, output switch and 2 pF (37.3 dB at tt,
37.0 dB worst at ss_cold, at least 26 dB). Both end SIGNOFF PASS with zero DRC
errors in Magic and KLayout and an LVS match.

`make crossings` runs the short benches at seven more crossings of the ranges
on the extracted core and records every row in `doc/crossings.txt`, where all
are met. The least margins there are 9.3 MHz at 0.1 V out (ff, 1.98 V, 85 C,
high passives) and 67.1 dB of low-mode gain (ff, 1.62 V, -40 C).

## Model

`thabu/model.py` predicts fast-mode settling, offset sigma, noise and supply
rejection. Its bench (`python3 -m thabu.model bench`, the `model` bench of
`signoff/thabu.toml`) simulates the blocks at the corner it is given, with
the drawn blocks extracted: the follower built from its blocks with each of
inp, mirror, first, stage and out held for AC in turn, the Miller branch, and
the input stage's noise. From these it takes the small-signal parameters of
each node at 0.1, 0.35 and 0.6 V, integrates the node equations of a step with
the pair and mirror in weak inversion, and compares the settling time with the
transistor step that it simulates in the same run. A rising step uses the
loop at 0.6 V and a falling one the loop at 0.1 V. The driver's gate-drain
capacitance and the stage's conductance follow the stage voltage between the
three levels, since both grow as the driver nears triode at the bottom of the
range.

The model's settling agrees with the transistors within 6.9 % at tt, 5.6 % at
ss_cold, 11.2 % at ff_hot and 12.1 % at ff_hot_1v62 (row model_settle, at most
15 %). At the four corners its PSRR is within 0.02 dB of the psrr bench, its
unity-gain frequency within 0.7 MHz and its phase margin within 0.3 degree of
the loop bench at 0.35 V, and its noise within 9 % of the noise bench. Its
offset sigma (1.66 mV) is 0.35 mV above that of the 30 samples. The datasheet
holds its figures at every corner.

## Long sweeps

`make sweeps` runs what is too long for CI on the extracted core and records
each result, failures included, in `doc/sweeps/` with the command that made it.
The last run recorded no failure. At tt:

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
with the core extracted.

## Sign-off

The project needs `signoff`, a sign-off tool installed on the build machine
and not part of the repository. It runs the benches in `benches/` at every corner of
`signoff/thabu.toml` and holds each figure to the limits of
`signoff/thabu.limits.toml`, a copy of the locked specification. For the drawn
blocks, `signoff/thabu_input.toml` and `signoff/thabu_output.toml` run DRC in
Magic and KLayout, LVS and extraction, and a row on each block alone. Its last
line is the verdict, and only SIGNOFF PASS is signed off. While open items
remain it ends with SIGNOFF OPEN.

Each configuration plants its own faults in a copy of the project: a switched
Rz short and a plain enable inverter in thabu.toml, and a tail row whose vbp bar
runs over the end dummies in thabu_input.toml (`tests/faults/`).

## Use

ngspice, Magic, netgen, KLayout, `signoff` and the sky130A kit under `PDK_ROOT`
must be installed. The Python packages (numpy, scipy, pytest, matplotlib) come
from PyPI into `build/venv`.

```
make sim     # set up, layouts, then the function bench at tt
make test    # set up, gm/ID tables, pytest, layouts, signoff run on every configuration, open items
```

`make gmid` writes the gm/ID tables into `build/gmid/` once, `make size` prints
the size table, `make layout` builds the drawn blocks, `make plots` and
`make layout-plots` redraw the plots, `make datasheet` rewrites the generated
tables of the datasheet and of this file from the last signoff run,
`make crossings` rewrites `doc/crossings.txt` and `make sweeps` the records
of `doc/sweeps/`. Design failures and their fixes are kept in `doc/notes.rst`, and
the design review in `doc/design_review.rst`.
