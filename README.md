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

The top level `cells/thabu.spice` joins the blocks and carries the estimated
wire loads. Each leaf is hand-written SPICE on the kit's devices, with the reason
for each size beside it. The sizes follow `python -m thabu.size`, which applies
the two-stage Miller procedure to gm/ID tables that `make gmid` builds from the
kit.

## Results at tt

All figures below come from `signoff run signoff/thabu.toml` on the schematic
netlists (estimated wire loads, no layout yet), at tt (1.8 V, 27 C). The same run
checks ss_cold, ff_hot and ff_hot_1v62 (ff, 1.62 V, 85 C, where the pair has the
least headroom), and every row below is met at all four corners.

| row | limit | tt | source |
|---|---|---|---|
| function_tt, function (settle_ns) | at most 250 ns | 104.9 ns | schematic |
| settle_rise | at most 250 ns | 104.9 ns | schematic |
| settle_fall | at most 250 ns | 95.0 ns | schematic |
| gain_fast | at least 66 dB | 71.4 dB | schematic |
| gain_low | at least 66 dB | 68.4 dB | schematic |
| ugb_fast | at least 8 MHz | 13.7 MHz | schematic |
| ugb_low | at least 0.5 MHz | 1.58 MHz | schematic |
| pm_fast | at least 55 deg | 75.8 deg | schematic |
| pm_low | at least 55 deg | 80.1 deg | schematic |
| psrr_10k | at least 55 dB | 74.0 dB | schematic |
| psrr_1m | at least 15 dB | 33.9 dB | schematic |
| offset_sigma | at most 3 mV | 1.64 mV (30 samples) | schematic |
| idd_fast | at most 140 uA | 71.5 uA | schematic |
| idd_low | at most 14 uA | 8.1 uA | schematic |
| model_settle | at most 15 % | not built | |
| noise (stretch) | at most 40 nV/rtHz | 30.2 nV/rtHz | schematic, from .noise |
| thd (stretch) | at most -60 dBc | -85.0 dBc | schematic |
| function_low_settle (project) | at most 2500 ns | 942 ns | schematic |
| function_track (project) | at most 5 mV | 0.45 mV | schematic |
| function_low_track (project) | at most 5 mV | 0.50 mV | schematic |
| ugb_fast_0v1 (project) | at least 8 MHz | 10.6 MHz | schematic |
| ugb_low_0v1 (project) | at least 0.5 MHz | 1.43 MHz | schematic |
| pm_fast_0v6 (project) | at least 55 deg | 75.1 deg | schematic |
| pm_low_0v6 (project) | at least 55 deg | 79.8 deg | schematic |
| pd_jump (project) | at most 30 mV | 12.0 mV | schematic |
| headroom_pair (project) | at least 50 mV | 214 mV | schematic |
| headroom (project) | at least 0 mV | 33 mV | schematic |

The worst corner figures of that run are 124.8 ns settling and 67.4 dB low-mode
gain (ss_cold), 66.5 degrees fast-mode margin, 8.8 MHz at 0.1 V out and 71 mV
of pair headroom (ff_hot_1v62). `make crossings` runs the short benches at seven
more crossings of the ranges and records every row in `doc/crossings.txt`, where
all are met; the least margins there are 8.0 MHz at 0.1 V out (ff, 1.98 V, 85 C,
high passives) and 67.0 dB of low-mode gain (ff, 1.62 V, -40 C). The layout, the
model and its row and the sweeps are not built yet. They are listed in
`signoff/pending`, which `make test` prints.

![Function bench at tt](doc/function_tt.png)

The plot comes from `make plots` (the function bench at tt, schematic).

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, which is
not part of the repository. It runs the benches in `benches/` at every corner of
`signoff/thabu.toml` and holds each figure to the limits of
`signoff/thabu.limits.toml`, a copy of the locked specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off. While open items remain it
ends with SIGNOFF OPEN.

## Use

ngspice, `signoff` and the sky130A kit under `PDK_ROOT` must be installed. The
Python packages (numpy, pytest, matplotlib) come from PyPI into `build/venv`.

```
make sim     # set up, then the function bench at tt
make test    # set up, gm/ID tables, pytest, signoff run on every configuration, open items
```

`make gmid` writes the gm/ID tables into `build/gmid/`, `make size` prints
the size table, `make plots` redraws the plot above and `make crossings` rewrites
`doc/crossings.txt`. Design failures and their fixes are kept in `doc/notes.rst`, and
the design review in `doc/design_review.rst`.
