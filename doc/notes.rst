Design notes
============

Each failure met while building the buffer, with its cause and fix. Figures up
to "Wake-up excursion" are from ngspice runs of the schematic netlists, before
the core was drawn. The later ones name their runs.

Current-source ratios off by ten percent
----------------------------------------

The first tail was one device of ten fingers (W = 40 um, nf = 10) against a
unit diode of one finger (W = 4 um). At tt it gave 8.9 uA where 10 uA was meant,
and the 60-finger load gave 54 uA. The kit's threshold terms scale with the
whole width of an instance, so a ten-finger device is not ten units. Every PMOS
source is now the unit device repeated with ``m``, which gives the ratio
exactly (10.0 and 60.6 uA). Copies made with ``m`` share one mismatch draw,
which is pessimistic for these ratios and does not touch the input pair.

Open-loop gain of 60 dB
-----------------------

With a pfet_01v8_lvt pair of L = 1 um and an nfet_01v8_lvt driver of L =
0.25 um the gain was 60 dB at tt. The driver's output conductance (37 uS at
60 uA) held the second stage to 31 dB. At equal gate capacitance an nfet_01v8 of
L = 0.5 um has an intrinsic gain of about 80, against about 50 for the lvt
device, so the driver became an nfet_01v8 (W = 400 um, L = 0.5 um) and the pair
went to L = 2 um (W = 90 um, 180 um2, gm/ID near 17). The gain rose to 71.5 dB
in fast mode and 69.5 dB in low mode at tt.

The driver's VGS (about 0.56 V) then sat above the mirror's (about 0.46 V), so
M4 ran at a larger VDS than M3, with a systematic offset of about 1.5 mV. The
next section shows what that cost.

Pair in triode at ff, 1.62 V and 85 C
-------------------------------------

The regular-VT driver holds first at its own VGS, and M2's drain headroom at
0.1 V in is the pair's VSG less that voltage. At ff, 1.62 V and 85 C (a crossing
of the specification's ranges, simulated with the ff_hot passives) M2 had 21 mV
past VDsat, gds/gm was 0.14, and the function bench gave a fast-mode tracking
error of 6.2 mV against the 5 mV row. The ff_hot corner (1.98 V) hid it with
72 mV. The headroom row's floor of 0 mV could not see a weak-inversion device
that is formally saturated.

The driver became an nfet_01v8_lvt of W = 200 um and L = 1.25 um, which put
first within about 10 mV of the mirror and kept the gain with its longer L.
At the same crossing the pair then had 88 mV and the tracking error was
0.39 mV. The crossing is now a corner of the configuration (ff_hot_1v62), and
row ``headroom_pair`` holds the pair to 50 mV past VDsat at every corner.

Unity-gain frequency under 8 MHz at 0.1 V out
---------------------------------------------

With the long lvt driver, the loop at 0.1 V out crossed at 7.6 MHz at
ff_hot_1v62 and 7.0 MHz at ff, 1.98 V and 85 C with high passives. At 0.1 V the
driver's VDS is small, its gds is eight times the value at 0.35 V and the
second-stage gain falls to about 10, so the Miller capacitance no longer hides
its 1.3 pF gate. The rows read only 0.35 V and did not see it. The driver is now
W = 160 um and L = 1 um (0.8 pF) and the pair W = 120 um (240 um2, gm1 up by
about 4 percent). The loop at 0.1 V now crosses at 8.8 MHz at ff_hot_1v62 and
at 8.0 MHz at the worst crossing of the ranges. The price is low-mode gain,
67.4 dB at ss_cold and 67.0 dB at ff, 1.62 V and -40 C (``doc/crossings.txt``). Rows ``ugb_fast_0v1``,
``ugb_low_0v1``, ``pm_fast_0v6`` and ``pm_low_0v6`` now hold the loop at the
ends of the signal range.

Phase margin of 57 degrees at ff_hot
------------------------------------

With 90 um2 mirror devices the mirror pole sat near 1.5 times the unity-gain
frequency and the fast-mode margin was 57 degrees at ff_hot. The mirror went
back to the budgeted 44 um2 (W = 22 um, L = 2 um) and the fast Rz segment from
12 to 20 um of body, which lowers the zero. The margin rose to 68 degrees at
ff_hot and 77 degrees at tt.

Held output kicked at power-down
--------------------------------

Clamping first to VSS at power-down dragged out through Cc by about
Cc/(Cc + CL) of the 0.55 V drop. The held output fell by 164 mV and ended below
ground. Ordering the clamps cannot cure this, since whichever of driver and load
dies last moves out at 30 mV/ns. An NMOS output switch now sits between the
stage and the pin, and Cc stays on the stage side.

Its gate first hung on en itself. With a 20 ns fall of en the inverter that
drives the clamps tripped before the switch opened at 0.1 V out, and out moved
by 59 mV. en then ran through a chain of four inverters: the second opens the
output switch, the third clamps first and mirror, the fourth clamps vbp. That
held for edges up to about 1 us, but a 2 us fall let the clamp node cross
before the switch opened, and a 10 us fall moved out by 148 mV, below ground.
The first stage of the chain is now a Schmitt trigger, which snaps however
slowly en moves. The function bench lowers en over 2 us, and row ``pd_jump``
holds the move to 30 mV (7 to 18 mV over the corners). A planted fault that
puts the plain inverter back fails that row.

About half of the remaining jump is the switch's own charge and half the
pair's gate charge through inn as the tail dies, which no switch on the output
side can block. The sampling switch of the ADC must therefore open before en
falls.

Mode pins must reach the rail
-----------------------------

An early loop bench drove fast at 1 V on a 1.8 V rail. The bank switch's PMOS
then conducted from the clamped bank node, the bias line rose to 1.74 V and
the buffer lost its bias. The benches now drive en and fast at the rail, and
the datasheet will state that both are CMOS levels on vdd.

Mode-change glitch
------------------

At each change of mode the bias line moves by about n UT ln 10 and the output
moves by about 50 mV before the loop restores it (about 1 us). The bank joins
vbp abruptly and its drain node, held at VDD in fast mode, shares its charge
with vbp. The figure (52 mV at tt) is recorded by the function bench as
``glitch_mv`` and is not a row. A softer bank switch would slow the change and
is left for a later revision.

Wake-up excursion
-----------------

At wake-up the bias line falls from VDD through the unit diode, so the tail and
the load come up together while first is still low from its clamp. The load then
pulls the stage up before the first stage can turn the driver on, and out rises
to about 1.0 V at tt before it settles to the input (1.2 us from en). After a
long hold at 0.6 V, out first shares its charge with the stage and drops by
about 0.1 V before the overshoot. The excursion stays inside the rail, and out
is not valid for a sample until ``wake_ns`` after en rises. It is recorded as
``wake_ns`` and shows in ``doc/function_tt.png``.

Generator metal on every strip
------------------------------

The kit's device generator runs metal1 along the whole height of every source
and drain strip. Beside a 2 um gate that adds about 0.45 fF of fringe per finger
edge (1.06 against 0.60 fF on a probe of two fingers), and the first drawing of
the input stage put 26.2 fF on first and 36.9 fF on mirror, which cost 2 degrees
of fast-mode margin at tt against the schematic. The strips now carry metal only
where they meet their own bus (the generator's via coverage), which brought
first to 19.6 fF and mirror to 29.9 fF. The output stage's driver got the same
treatment, its gate contacts only at the lower end and its vbp straps only as
tall as the gate pads, which took first to stage from 11.2 to 9.3 fF and stage
to vbp from 23.9 to 20.1 fF.

Uneven drain metal over the pair and drains beside vbp
------------------------------------------------------

The review of the drawn core found two couplings the first drawing did not
balance. The metal3 drops of first and mirror crossed the whole of the lower
pair row but only 3.5 um of the upper one, so inn extracted at 27.6 fF and inp
at 26.6 fF, with each input coupled mostly to its own drain. Both drops now
cross both rows, which gives 28.1 and 27.9 fF. In the load array, drain metal
ran down every unit to the vbp gate strap and coupled stage to vbp by 20.1 fF.
The unit rows now carry drain metal only on the top quarter of each strip, and
the coupling is 16.2 fF (``signoff run signoff/thabu_input.toml`` and
``signoff/thabu_output.toml``). No row moved by more than 1 percent in
``signoff run signoff/thabu.toml``.

Loop at 0.1 V out under 8 MHz on the extracted core
---------------------------------------------------

With both stages drawn, ``make crossings`` gave 7.82 MHz for the loop at 0.1 V
out at ff, 1.98 V, 85 C with high passives, against 8.03 MHz on the schematic.
The extracted capacitance on first and the coupling of first to stage and of
stage to vbp cut every fast-mode bandwidth by 2 to 4 percent, and this crossing
had no margin left. Most of what remains is inside the generator's devices, so
the layout could not win it back. The tail went from ten to twelve units
(12 uA, 12 V/us into Cc). gm1 and the mirror pole rise together, so the margin
lost little (62.3 degrees worst at ff_hot_1v62), the gain and the pair's
headroom held, and the supply current rose by 2 uA. The crossing now gives
9.3 MHz (``doc/crossings.txt``) and ff_hot_1v62 gives 9.98 MHz
(``signoff run signoff/thabu.toml``).

Larger power-down jump on the extracted core
--------------------------------------------

The drawn input stage couples inn, which is tied to out, to tail and mirror
(8.4 and 8.0 fF). As the tail dies at power-down that charge reaches the held
output, and pd_jump rose from 12.5 to 15.3 mV at tt and to 21.4 mV at ff_hot
(``signoff run signoff/thabu.toml``, limit 30 mV). Power-down from 0.6 V moves
out less than from 0.1 V (13.2 against 15.3 mV at tt). No
change was made; the ADC's sampling switch must open before en falls.

Wake-up from 0.6 V
------------------

The function bench now wakes the buffer a second time with the source at
0.6 V. Out first falls to about 0.04 V while the stage, clamped low in
power-down, shares its charge with the sampling capacitor, and then settles in
about 1.3 us. The wake-up peak (``wake_peak_v``, 0.89 V at tt and 0.64 to 0.86 V
at the other corners, ``signoff run signoff/thabu.toml``) comes from the first
wake-up at 0.1 V.

Model loop without the pair's gate capacitances
-----------------------------------------------

The first model took the pair as one transconductance into first and the
mirror, with every node's capacitance to ground. At 0.35 V and tt its loop
crossed at 17.5 MHz with 80 degrees, against 16.1 MHz and 71 degrees from the
loop bench, and its PSRR at 10 kHz read 55 dB against 74 dB. The held-node
admittances showed why. The pair's gates couple to their common source
(about 165 fF) and to their drains (about 83 fF), the mirror's output couples
its gate to first (79 fF), and a tone on VDD also reaches the mirror, where it
cancels what reaches first. The model now carries the common source as a node,
those couplings, and the supply's current into every held node, and the loop
gain is broken at inn with inn's own capacitances. Its unity-gain frequency,
phase margin and PSRR then fall within 0.7 MHz, 0.3 degree and 0.02 dB of the
benches at all four corners (``signoff run signoff/thabu.toml``).

Model falls at the final level's driver
---------------------------------------

With every parameter taken at the edge's final level, the model's falling
step took 114 ns at tt against 78 ns on transistors, and slewed at 7.4 V/us
against 10.1 V/us. At 0.1 V out the driver is near triode: its gate-drain
capacitance is 228 fF against 52 fF at 0.35 V, and the stage conductance is
five times that at 0.35 V. Applied to the whole 0.5 V swing, the first slowed
the slewing and the second pulled the stage towards its final level as a
resistor would. A linear mirror also let the mirror output recover faster
than a diode in weak inversion. The driver's gate-drain capacitance and the
stage's conductance now follow the stage voltage between the levels 0.1, 0.35
and 0.6 V, and the mirror and the driver follow the subthreshold law about
their operating points. The worst error went from 46 to 12.1 % (ff_hot_1v62),
and the falling step at tt now reads 74.6 ns (``signoff run
signoff/thabu.toml``, model bench).

Settling tail from the bias line
--------------------------------

Release 1 settled a fast step to 1 mV in 91 ns at tt on the extracted core but
needed 231 ns (rise) and 211 ns (fall) to settle to 0.25 mV. Each 0.5 V edge of
stage reached vbp through the gate-drain capacitance of the sixty load units
and their drain metal (16.2 fF), vbp moved by 8.7 mV and recovered through the
unit diode with a time constant near 110 ns, and every current source carried
the kick to out as a 0.5 mV tail. On the schematic alone the kick was 4.6 mV
and the 0.25 mV settling 155 ns (ngspice at tt, probe deck outside CI).

The load now sits under a PMOS cascode (XM8). stage swings the cascode's drain
and kicks its gate line, vbc, which moves the load's drains only by the
cascode's own small signal and reaches the load current through its output
conductance alone. On the schematic at tt the vbp kick fell to 2.2 mV and the
0.25 mV settling to 99 and 95 ns, where the loop's own settling now sets it. A
1 pF capacitor on vbc lowered the kick to 0.8 mV but did not shorten the
settling, so none was added. A stage-to-vbp route still kicks vbp directly:
30 fF of it gives 8.2 mV and 198 ns, so the drawn blocks and their routes must
keep stage away from vbp.

The first cascode was a regular-VT device whose gate sat 0.25 V under vbp,
dropped by the reference current itself across 250 kohm. That held the drop
equal in every speed, but it moved the iref pin down to the cascode's gate
line, 0.18 V at ss_cold in fast mode and 0.14 V in boost, where a kit NMOS
mirror sinking the reference lost 8 to 9 % of its current (review finding E2).
The cascode is now a pfet_01v8_lvt with its gate on vbp at DC through
100 kohm that carries no current. Its threshold, about 0.4 V under that of the
load units, leaves the load 0.29 V or more past VDsat in every speed and corner
(headroom bench), and the iref pin is vbp again. The resistor only keeps the
gate line's kick off vbp: 50, 100 and 250 kohm gave 2.2, 2.2 and 2.0 mV at
ff_hot_1v62 against 12 mV with the gate tied straight to vbp.

Boost margin at opposite corners
--------------------------------

With release 1's driver (W 160 um, L 1 um) no boost Rz gave 55 degrees with
margin at both ss_cold and ff_hot_1v62. A shorter boost Rz kept ss_cold, where
the weak-inversion pair's gm1 grows by a third in the cold, and lost
ff_hot_1v62 at 0.6 V out (53.7 degrees); a longer one did the opposite (36
degrees at ss_cold at 0.35 V). The driver's 160 um2 gate put about 1.3 pF on
first, so the pole of Rz with that capacitance sat near the boost crossover
and undid most of the zero. The driver is now L 0.75 um (W 160 um, 120 um2),
which moves that pole up by a third and lifts the boost margins at those two
corners by 4 to 5 degrees, to 63 and 60 degrees on the schematic. The shorter
driver costs open-loop gain, which the cascode mostly returns. Fast mode reads
71.3 dB at tt against 71.7 dB before, and low mode 67.6 dB at ss_cold
(schematic).

W 120 um at L 0.75 um, tried first, left the pair 42 mV past VDsat at 0.1 V in
and ff_hot_1v62 in boost, against its 50 mV row, and the driver 2 mV past its
own VDsat at 0.1 V out at ff_hot. The driver's VGS at twice the current holds
first, and so the pair's drain, higher. W 160 um brought them to 60 mV and
10 mV (headroom bench, schematic).

Cascode and the fast-mode zero
------------------------------

The cascode also hides the load array's drain capacitance from stage. The
second pole rose, and with release 1's fast Rz of 7.2 kohm the zero sat under
the crossover at ss_cold (high passives, cold gm). The fast loop there crossed
at 28.5 MHz with 62 degrees, against 23.4 MHz and 74 degrees before, on the
schematic. The fast Rz is now 6.5 kohm (XRB and XRF in series, w 0.69 um, a
width that the kit's layout generator draws), and boost shorts XRB through
three switches in series to leave 3.9 kohm, set from the boost crossover
(``python -m thabu.size``). The boost margins at ss_cold and at ff_hot_1v62
pull XRF in opposite directions. With two switches, 5, 5.5 and 6 um gave a
worst boost margin of 56.3, 57.2 and 57.0 degrees (output stage extracted).
The third switch (review finding E1) adds its on-resistance, which is highest
at ss_cold, and 5.5 um then left 54.1 degrees there, so XRF is 5 um.

Boost ignored in low mode
-------------------------

Toggling boost in low mode moved out by 3.8 mV at tt and 5.5 mV at ff_hot,
because the boost Rz switch dumped its gate charge into tap. A third series
switch on fast now keeps the boost switch between two open switches in low
mode. The crossings then showed the falling edge of boost moving out by 2.2 mV
at ff, 1.98 V, 85 C with high passives. Cut off on both sides, the two nodes
around the boost switch took its whole channel charge on a few femtofarads,
fell to -0.4 V, and the outer switches conducted from rmid and tap. Two PMOS
gates on vdd (34 fF each) now hold those nodes within 0.1 V, and a probe deck
at that crossing gives 0.002 mV. Row ``function_boost_ignored`` holds the move
to 1 mV.

Boost gain margin in the cold
-----------------------------

The boost loop kept 58 degrees of phase margin at ss_cold but only 7.1 dB of
gain margin (9.0 dB at 0.6 V out), and 6 of 20 mismatch samples there fell
under 55 degrees, the worst at 49.5 (loop bench on the extracted core, review
finding B7). Above the zero the Miller branch looks resistive, so the loop gain
there is about gm1 Rz times the second stage's roll-off. In the cold the
weak-inversion pair has its highest gm1, while the poly Rz is 24 % higher at
ss_cold than at ff_hot_1v62 (high passives, and a small positive temperature
coefficient). The zero sat under the crossover, the loop gain flattened from 15
to 50 MHz, and the crossover moved up to 54 MHz, among the poles that turn the
phase through -180 degrees near 100 MHz.

No fixed Rz served both ends. With the boost resistor XRF at 3, 4, 5 (as built)
and 6 um, the boost gain margin at ss_cold was 8.8, 7.9, 7.1 and 6.4 dB while
the boost phase margin at ff_hot_1v62 and 0.6 V out was 54.2, 55.9, 57.4 and
58.7 degrees. A wider output switch (20 and 40 um) lowered the gain margin,
since its pole with the load is part of the roll-off. A shorter driver, a
quarter of the mirror's area, 10 fF less on first and a larger Cc alone moved
the cold gain margin by under 1 dB (schematic probes).

Rz now has a part that rises with temperature as 1/gm1 does. XNR, the switch
that shorts the low-mode resistor, is a native nfet_03v3_nvt of W 2 um and
L 0.9 um with its gate on fast. Its threshold is near zero, so its channel
resistance follows the mobility: 1.9 kohm at ss_cold, 2.0 at tt and
2.5 kohm at ff_hot_1v62 in the follower at 0.35 V (operating points of the
loop's deck). XNR sits in series in both fast and boost Rz, XRF is gone, and
boost Rz is XNR with the three boost switches across XRB. A regular nfet_01v8
tracks the wrong way in that place. Its threshold is highest at ss_cold, where
the three boost switches of W 4 um read 0.89 kohm each against 0.39 kohm at
ff_hot_1v62, and with them the boost Rz was 3.3 kohm at ss_cold against
3.0 kohm at ff_hot_1v62 (review finding V2). At W 8 um they read 0.44 and
0.20 kohm, which leaves XNR two thirds of the boost Rz at ss_cold and four
fifths at tt. A chain of low-VT switches in place of the native device gave
0.8 dB less gain margin at the same phase margin (schematic probe). With the
tracking part the cold zero could move up, so Cc went from 1.0 to 1.15 pF and
Rz down in proportion, which lowers gm1 Rz above the zero.

Cc of 1.2 pF gave the most margin (boost gain margin 12.7 dB and phase margin
61.5 degrees or more), but the model then missed model_settle with 20.4 % at
ff_hot_1v62. The falling step's 1 mV time there comes at a plateau of the
output near 1.1 mV, which lasts from 70 to 80 ns while vbp recovers from its
3.4 mV kick, and the model has no vbp (finding M2). Cc of 1.1 pF left boost
56.7 degrees at ff_hot and 0.6 V out. At 1.15 pF the circuit keeps the margins
below, and the model reads 7.7, 6.5, 5.4 and 13.9 % at tt, ss_cold, ff_hot and
ff_hot_1v62. That last figure is fragile. Designs next to this one (XRB
0.5 um longer or shorter, Cc 2 % smaller, XNR 10 % wider) read 14 to 17 %
at the ff corners, because which side of the band the plateau falls on moves
the 1 mV time by 10 to 15 ns in the transistors and in the model alike. The
model needs vbp before the row has real margin there.

The loop bench now prints the gain margin of every speed at 0.1, 0.35 and
0.6 V out, and rows hold it to 10 dB at every corner. Rows on the phase margin
of fast and boost at 0.35 and 0.6 V out take 20 mismatch samples at ss_cold and
at ff_hot_1v62. In ``signoff run signoff/thabu.toml`` the least gain margin is
13.6 dB in boost and 13.0 dB in fast mode, both at ss_cold, and 17.2 dB in low
mode. The least phase margin is 59.2 degrees in boost at ff_hot and 0.6 V out.
The worst mismatch sample keeps 59.3 degrees in boost and 67.2 degrees in fast
mode, both at ff_hot_1v62 and 0.6 V out.

Tracking error at the end of a window
-------------------------------------

The first fast step of the function bench at tt read a tracking error of
1.64 mV against 0.03 mV for the same step later in the run. Its window ends at
the start of the next edge, which is the last sample still within 1 % of the
drive's swing. The simulator had put a point 3 ps into that edge, where the
drive had already moved by 1.7 mV, and the error was taken against the drive
there. The error is now taken against the drive's level held over the last
tenth of the window (the median of its samples), which one early sample of the
next edge does not move.

Boost edge into the drawn switch's Rz nodes
-------------------------------------------

With all five blocks extracted, ``function_boost_ignored`` read 1.04 mV at
ff_hot and 0.83 mV at tt (``signoff run signoff/thabu.toml``), against
0.005 mV with the switch as a schematic. In low mode rmid sits inside the
36.8 kohm Rz and tap is the Miller capacitor's top plate, so any charge that
the boost edge puts on them reaches out. The first drawing ran the boost line
past the rmid and tap lines, with 0.21 fF to rmid and 0.10 fF to tap. Boost now
enters at the bottom edge beside a vss wall in metal2 and metal3, and its
device sits at the far end of the Rz row, which leaves under 0.005 fF to rmid,
tap and first. Distance alone did not do it, since the extraction counts side
coupling up to 8 um away and a riser 2 um from rmid still had 0.019 fF; the
wall between them screens it. That halved the move (0.53 mV at ff_hot).

The rest came through the two nodes around the boost switch. XNZ2's gate
kicks zmid and zgate by design, and XCZ1 and XCZ2 hold them, but the drawn
strips of XNZ1 and XNZ3 and the zmid line beside the rmid line coupled them to
rmid (1.8 fF) and tap (1.5 fF). With those couplings taken out of the
extracted netlist by hand the move was 0.10 mV, and 0.007 mV with all wiring on
zmid and zgate taken out. Three drawn attempts followed, each judged by the
function bench at ff_hot:

- metal1 only at the ends of XNZ1's and XNZ3's strips, and the zmid and zgate
  lines moved away from rmid and tap: rmid to zmid 0.59 fF, tap to zgate
  0.74 fF, 0.30 mV. The bared strips let boost's gate bar see tap (0.04 fF)
  and an opened metal3 gap let it see vbp (0.03 fF).
- XNZ2's gate bar on its far side, and vss metal over XNZ1 and XNZ3: tap to
  zgate 0.63 fF, boost to tap 0.006 fF, 0.22 mV.
- a vss metal3 lid over boost's crossing: boost to vbp 0.007 fF, 0.21 mV.

What is left is the local interconnect along the full length of every source
and drain strip, about 0.13 fF between neighbouring strips even with no metal1
on them, at about 0.14 mV per fF. The row now reads 0.21 mV at ff_hot and
0.16 mV at tt, against its limit of 1 mV; pd_jump did not move (27.5 mV at
ff_hot).

Planted faults that stopped biting
----------------------------------

Three planted faults patched only ``cells/thabu_switch.spice`` and one only
``cells/thabu_bias.spice``. Once both blocks were simulated from their
extraction, no bench saw the patch and none of the four rows failed. Each
fault is now the same slip drawn in the layout and written in the schematic, so
that the patched layout still matches in LVS, and the fault check rebuilds the
layout. The double bias diode became a drain strip of two bank units drawn onto vbp
(a diode of three units),
and the plain enable inverter keeps the two lower stack devices with drain and
source on the rails, since LVS keeps a device whose gate is on a signal.

Drawing the switch
------------------

The first arrangement of the switch was 17.6 um wide. The boost capacitors XCZ1
and XCZ2 now sit as one two-finger device over the short logic columns, and the
vbp clamp went to the left, for 15.5 um. The output switch first had 2.06 fF
from stage to out, because stage's metal2 ran over the out strips and metal1
covered every strip along its whole length. Out's metal now covers only the
lower third of its strips and stage's the upper half, each on its own metal2,
for 0.91 fF, 0.73 fF of it in the device's own fingers.

Bias diode at the end of its diffusion
--------------------------------------

The first drawing of the bias row ended the left diffusion on the diode's drain
strip (vbp), since that strip can't be shared with a bank unit or a vdd dummy,
and began the right one on a bank unit. Every unit it mirrors has a dummy on
each side. The kit's pfet_01v8 model moves the threshold with the distance from
the gate to the ends of the diffusion (SA and SB), and a unit at SB 0.29 um
drew 22.2 nA where one in mid-row drew 11.2 nA at the same gate voltage. The
diode then sat a threshold shift away from the tail and load units, and with
the drawn distances put into the extracted netlists by hand the fast supply
current fell from 72.8 to 44.1 uA, ugb_fast to 7.35 MHz at ss_cold and
boost_ratio rose to 2.78. Magic's extraction writes no SA or SB, so none of the
signoff runs showed it. Two dummies on vbp now follow the diode, and the right
diffusion begins on a vdd dummy and ends on a dummy on bank. With the final
distances the same hand runs give 68.2 to 70.6 uA, ugb_fast of 12.1 MHz or
more and boost_ratio 2.05 to 2.14 (review finding L1).

Wells of the bias row and the load array
----------------------------------------

The first placement left 0.8 um between the bias row's n-well and the output
stage's, both on vdd, against a well spacing of 1.27 um (nwell.2a in Magic and
KLayout). The macro now paints n-well across the gap over the bias row's well,
so the two merge.

Macro area
----------

The macro misses its 6000 um2 budget. The blocks sum to 4610 um2 where the plan
had 4102 um2, and the output stage is 85.1 um tall with the cascode, which sets
the macro's height. Beside it, the input stage (27.9 um wide) shares its column
with either the Miller network (30.5 um tall) or the bias row (18.3 um), and
the other, 26.0 and 26.2 um wide, needs a second column. The leaf area alone is
then at least 72.8 um wide, 6200 um2 before the rings. Three floorplans were
drawn and measured (``thabu.area_um2`` of ``signoff run
signoff/thabu_macro.toml``, the GDS's bounding box):

- The first drawing, with 2.4 um of rings on each side and the blocks 1.2 and
  0.8 um apart: 7202 um2, of which 0.13 um on each side was implant past the
  ring.
- Rings of 2.0 um (a 0.7 um vdd ring), the tap ring 0.13 um inside the edge so
  that implant and well stay in the box, and the n-wells of the input stage,
  the bias row and the load array joined so that the blocks sit 0.4 and 0.3 um
  apart: 6908 um2. This is the drawn macro.
- The bias row turned by 90 degrees, so that the switches (15.8 um) set the
  second column's width: 6241 um2 with the blocks and rings alone, before any
  route, in a copy of the script. Still over the budget, and the bias units
  would then lie across the tail and load units they mirror. Not kept.

The budget stands as the goal ``thabu.area_um2`` of
``signoff/thabu_macro.toml``, unmet and listed in ``signoff/pending``. Meeting
it needs a shorter output stage together with a bias row and Miller network
that fit under the input stage, which is a redrawing of three blocks.

LEF pins inside the box
-----------------------

Magic's first ``lef write`` took the cell's bounding box, which includes the
p-tap ring's implant and well 0.13 um past its metal, so every pin drawn on
the ring's edge sat 0.13 um inside the LEF's SIZE. Setting the box to the
ring's metal put the pins on the edge but left implant and well outside the
abstract, where a neighbour placed against it would overlap them. The ring now
sits 0.13 um inside the edge, the pins reach the edge, and ``layout/lef.tcl``
sets the FIXED_BBOX property to the cell's own box.
