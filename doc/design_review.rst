Design review
=============

The plan was reviewed before any design work by readers who had no part in it
and saw only the requirements and the plan. They worked concrete cases by hand
from the kit's model cards and reported only faults they could show. The table
keeps each failing case, its severity, what was changed and which test or run
now covers it. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A strong-inversion mirror (gm/ID of 5) puts VGS3 near 0.8 V. At 0.1 V in
       the pair's VSD is negative at tt and at ff_hot, the pair runs in triode,
       the fast-mode gain drops to about 35 dB and the falling step fails at
       ff_hot.
     - high
     - The mirror runs in weak inversion (VGS3 under 0.5 V at ff_hot). The
       pair's n-well is on VDD, so body effect raises VSG where headroom is
       short. The function bench prints the tracking error.
     - Row ``headroom`` (VDS less VDsat of pair, tail, mirror and driver at
       0.1, 0.35 and 0.6 V) at every corner, rows ``gain_fast``, ``gain_low``,
       ``settle_fall`` and ``function_track``.
   * - R2
     - At 0.6 V in, ss, -40 C and 1.62 V the pair's VSG is 0.75 to 0.85 V, not
       0.64 V, which leaves the tail 0.17 to 0.27 V and under 100 mV of margin
       in moderate inversion.
     - medium
     - All PMOS sources share one current density near IC = 1, which keeps the
       tail's saturation voltage under 0.1 V when cold.
     - Row ``headroom`` at ss_cold with 0.6 V in, row ``settle_rise`` at
       ss_cold.
   * - R3
     - With Rz = 2/gm6 the zero sits at ten times the unity-gain frequency and
       returns about 6 degrees, and p2 without the C1 CL term was optimistic.
       The phase margin falls to 47 to 50 degrees at ff_hot.
     - high
     - Rz = 1/gm6 + 1/(3 gm1) and p2 from the full expression, with gm6 about
       twelve times gm1.
     - Rows ``pm_fast`` and ``pm_low`` at every corner. The crossings with
       passives against transistors are still to run.
   * - R4
     - A driver at gm/ID of 8 is in triode at 0.1 V out. The loop crosses near
       4 MHz there and the fall takes about 100 ns longer than the rise. A model
       fed the loop at 0.35 V misses by about 40 percent.
     - high
     - The driver runs at gm/ID near 20 with a saturation voltage near 4 UT.
       The model takes the loop at each edge's final value. The built driver's
       second-stage gain at 0.1 V out is 13.5 at tt and 9.3 at ff_hot by the
       gm/ID tables (``python -m thabu.size``), just under the plan's 10 there,
       and the fall still settles in 90 ns at ff_hot.
     - Row ``settle_fall`` at every corner, the loop bench's figures at 0.1
       and 0.6 V out, row ``model_settle`` once the model exists.
   * - R5
     - A low-mode Cc segment switched out in fast mode keeps stale charge and
       dumps it into first at the next change, moving out by about 0.25 V.
     - medium
     - Cc is one fixed capacitor in both modes. Only Rz is switched.
     - The function bench's ``glitch_mv`` at both mode changes, with the output
       moved between them.
   * - R6
     - Going from low to fast mode, vbp has to fall by about n UT ln 10 with
       only the reference current. A filter capacitor on vbp would stretch
       this past 1 us.
     - medium
     - vbp carries only the PMOS gates. The function bench prints the recovery
       time and takes its fast steps after it.
     - The function bench's ``recovery_ns`` and rows ``function_tt`` and
       ``function``.
   * - R7
     - At en falling, first drops in about 1 ns while a slow vbp clamp leaves
       the load on, so the held output rises by about 0.1 V.
     - medium
     - Clamp timing alone could not hold the output (see the notes), so an
       output switch opens before the stage dies. This changed the
       architecture and was reviewed again (C2 to C4 below).
     - The function bench's ``pd_jump_mv``.
   * - R8
     - The noise budget of 20 nV/rtHz was below the thermal floor of about
       26 nV/rtHz at gm1 = 50 uS.
     - low
     - gm1 of about 100 uS, with a thermal floor near 21 nV/rtHz.
     - Stretch row ``noise`` at every corner.

A second reading of the plan found that no figure judged low-mode settling or
tracking over the 0.1 to 0.6 V range. Low mode could then have stopped short or
settled in tens of microseconds while every row passed.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - In low mode, a step from 0.1 to 0.6 V that stops 50 mV short or needs
       20 us passes every row, since the settling rows are fast-mode only and
       the low-mode rows are small-signal figures at 0.35 V.
     - medium
     - The function bench measures every low-mode edge as well.
     - Rows ``function_low_settle`` (at most 2.5 us, ten times the fast-mode
       limit since every current scales by ten) and ``function_low_track``
       (at most 5 mV) at every corner.

Review of the changes made while building
-----------------------------------------

Three changes to the reviewed plan were read again by a reviewer who had no part
in them: the output switch between the stage and out, a regular-VT driver in
place of the lvt one, and the block ports as built. The reviewer ran short
simulations of the schematic to confirm each case.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The regular-VT driver held first 80 mV above the mirror. At ff, 1.62 V
       and 85 C with 0.1 V in, M2 had 21 mV past VDsat and the fast-mode
       tracking error was 6.2 mV against the 5 mV row. The ff_hot corner at
       1.98 V did not show it, and a headroom floor of 0 mV could not.
     - high
     - The driver is an nfet_01v8_lvt (L = 1.25 um, later 1 um, see D2),
       which holds first near the mirror's VGS. The pair has 71 mV there.
     - Corner ``ff_hot_1v62`` for every row, row ``headroom_pair`` (at least
       50 mV) and row ``function_track``.
   * - C2
     - The output switch does not hold the sample exactly. At power-down out
       moves by 7 to 17 mV, half from the switch's charge and half from the
       pair's gate charge through inn, which no switch on the output side can
       block.
     - medium
     - No circuit fix. The ADC's sampling switch must open before en falls,
       which the datasheet will state.
     - The function bench's ``pd_jump_mv`` at every corner, at 0.1 V only.
       A power-down from 0.6 V is not in the bench yet.
   * - C3
     - With the switch gate on en itself, a slow en edge let the clamp
       inverter trip first. With a 20 ns fall at 0.1 V out, out moved by
       63 mV.
     - medium
     - en runs through four stages: the output switch opens on the second,
       first and mirror are clamped on the third and vbp on the fourth. The
       first became a Schmitt trigger (see D1).
     - Row ``pd_jump`` (en falling over 2 us) at every corner.
   * - C4
     - At wake-up the switch closes before the stage is biased. After a hold at
       0.6 V out drops by about 0.1 V, then overshoots to 0.82 V at ss_cold
       before it settles in 1.1 to 1.4 us.
     - low
     - No circuit fix. Out is valid only ``wake_ns`` after en rises, which the
       datasheet will state.
     - The function bench's ``wake_ns``. The peak excursion is not a figure
       yet.

Checked and found sound in that review: the switch's on-resistance (68 ohm to
0.33 kohm, a pole above 13 times the unity-gain frequency), stability at the
three corners and six crossings (worst 68 degrees with the regular-VT driver),
the held output's leakage (under 0.4 mV in 20 us), the power-down clamps
themselves, and the port order of every instance.

Review of the fixes
-------------------

The long lvt driver and the enable chain were read again by another reviewer
with no part in them, who confirmed each case by simulation of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - A slow fall of en reversed the power-down order of the inverter chain.
       At ff_hot_1v62 and 0.1 V out, out moved by 54 mV with a 2 us fall and by
       148 mV with 10 us, ending below ground.
     - medium
     - The first stage of the chain is a Schmitt trigger. A 10 us fall then
       moves out by 12 to 18 mV at tt, ff_hot and ff_hot_1v62, as a 2 us fall
       does (function bench run once with the longer edge).
     - Row ``pd_jump`` (at most 30 mV with en falling over 2 us) at every
       corner, and the planted fault ``plain_enable_inverter``.
   * - D2
     - With the lvt driver of L = 1.25 um the loop at 0.1 V out crossed at
       7.6 MHz at ff_hot_1v62 and 7.0 MHz at a crossing, under the 8 MHz of
       the specification, which the rows at 0.35 V did not see.
     - medium
     - Driver W = 160 um and L = 1 um, pair W = 120 um. The loop at 0.1 V
       crosses at 8.8 MHz at ff_hot_1v62 and 8.0 MHz at the worst crossing.
     - Rows ``ugb_fast_0v1``, ``ugb_low_0v1``, ``pm_fast_0v6`` and
       ``pm_low_0v6`` at every corner, and ``make crossings``.
   * - D3
     - Any low pulse on en, even 0.2 ns at full swing, passes the chain. At
       ff_hot_1v62 out then dips by 225 mV and takes 0.63 us to return, and a
       pulse of 3 ns or more is a whole power cycle.
     - low
     - No circuit fix. en must be free of glitches, which the datasheet will
       state.
     - None yet.

Checked and found sound in that review: the phase margin in both modes at the
four corners and at 0.1, 0.35 and 0.6 V, the gain over eight further crossings,
the clamp of first against the larger gate, the power-down current with the lvt
driver (1.19 uA at ff_hot_1v62), the order of the chain on fast edges and on
rising edges of any speed, and the supply current with en held at mid-rail
(178 uA peak at tt over about 5 mV of en).

Review of the drawn core
------------------------

The layout scripts, the plots and the extracted netlists of thabu_input and
thabu_output were read by a reviewer with no part in the layout, for matching,
symmetry, wells, taps and the parasitics on first, stage and vbp. Each case was
shown from the extracted netlist of ``signoff run signoff/thabu.toml`` and by
extracting an edited copy of the GDS with the same Magic settings.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The metal3 drops of first and mirror crossed the whole of row 2 but
       stopped 3.5 um into row 1, so they lay over two inn units in full and
       over the matching inp units only in part. inn saw 7.8 fF to mirror and
       1.9 fF to first, inp 7.3 fF to first and 1.4 fF to mirror, 27.6 against
       26.6 fF in all.
     - low
     - Both drops now cross the whole of row 1 as well. inp and inn extract at
       27.9 and 28.1 fF, with 8.0 and 2.1 fF to their own drain and the other.
       first gains 1.7 fF inside the input stage.
     - Extracted netlist of ``signoff run signoff/thabu_input.toml``, and every
       row of ``signoff run signoff/thabu.toml``.
   * - L2
     - In the load array every drain strip carried metal1 and via1 over its
       whole height, down to the vbp gate strap at its lower end. stage coupled
       20.1 fF to vbp, which the schematic did not have, and each fast step
       moved iref (the vbp line) by 9.5 mV at tt within the settling window.
     - low
     - The unit rows keep metal1 and via1 on their drains only on the top
       quarter of the strip (the generator's drain via coverage). The coupling
       is 16.2 fF and the kick 8.7 mV at tt. The rest of the kick was not
       traced further.
     - Extracted netlist of ``signoff run signoff/thabu_output.toml``, rows
       ``settle_rise``, ``settle_fall`` and ``function`` at every corner.
   * - L3
     - signoff marks every row of ``signoff/thabu.toml`` "met on the
       schematic", although the benches simulate thabu_input and thabu_output
       from their extraction. Three of the five blocks stay schematic.
     - low
     - No change. The README's results table names the source of each figure.
     - README, Results.

Checked and found sound in that review: the ABBA over BAAB order of the pair
with a common centroid for both devices and two units of each in every row,
like neighbours for every pair unit and one dummy at each row end, equal
lengths, stubs and crossings of the inp and inn buses (8.4 fF to tail and
6.1 fF to vdd on each), the mirror's common-centroid order with end dummies,
the tail centred on the pair and feeding both rows, the driver's eight fingers
with end dummies and the load array's dummy ring, every pfet body on vdd with
the pair's n-well tied in metal, one p-tap ring on vss in each block, every
dummy with all terminals on one supply, a unique LVS match and no errors in
Magic's full DRC. Not checked: KLayout's deck outside signoff, well proximity
and length of diffusion at the pair's breaks, wire resistance (extraction is
capacitance only), and the matching of the tail and load units to the bias
diode, which is not drawn.

Review of the model
-------------------

``thabu/model.py`` was read by a reviewer with no part in it, against the
transistor runs of the settle, loop, psrr, noise and offset benches at tt,
ss_cold, ff_hot and ff_hot_1v62 and the model bench's own run folders. Each
case below was shown from those runs, with the model's functions called on
their data.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - M1
     - The model agrees with the transistors at the 1 mV band, but not along
       the way. At tt its fall reaches 0.37 V about 10 ns after the edge and
       undershoots by 7.4 mV (0.5 mV on transistors), and the waveforms differ
       by up to 69 mV. Judged at other bands the error is -34 to -40 % at
       0.5 mV on every edge and 27 to 29 % at 5 mV on the falls at tt,
       ff_hot and ff_hot_1v62. The driver's subthreshold law lets it carry
       75 uA above its bias early in the fall, while the pair and the driver
       run in moderate inversion.
     - medium
     - No change in this release. The specification's row compares the 1 mV
       settling time, which is met at every corner (12.1 % worst). A
       moderate-inversion law for the pair and the driver is the next step of
       the model.
     - Row ``model_settle``; ``doc/sweeps/model_steps.txt`` for other steps.
   * - M2
     - The bias line is not in the model. On each 0.5 V edge vbp moves by
       about 8 mV and recovers with a time constant near 110 ns, and out
       follows with a tail of 0.4 to 0.9 mV (0.53 mV at 150 ns at tt). The
       transistor settling time sits just above that tail, so at 0.5 mV the
       transistors take 156 ns on the tt rise against 102 ns in the model.
     - medium
     - No change in this release. Holding vbp in the follower run and letting
       it set the tail and load currents would add the tail. The coupling of
       stage to vbp in the load array is finding L2 above.
     - Row ``model_settle``, step plots in the datasheet.
   * - M3
     - The noise figure was 2 to 11 % off the noise bench. The channel noise
       counted the mirror in the ratio gm3/gm1 (1.15) where the shot-noise law
       gives each of the four devices the same 2 q I_D, and the flicker part
       was taken as 1/f from 100 Hz where the input stage's slope is 1.09 to
       1.17.
     - low
     - Fixed. Each device now adds 2 q I_D, and the flicker level and slope
       come from the input stage at 100 Hz and 1 kHz. The model reads 27.1,
       23.3, 30.0 and 30.6 nV/rtHz against 28.2, 22.2, 33.0 and 33.7 from the
       noise bench (tt, ss_cold, ff_hot, ff_hot_1v62).
     - Model bench, ``noise_100k_nv``; ``tests/test_model.py``.
   * - M4
     - The model's offset sigma (1.665 mV) is 14 % above 200 mismatch samples
       (1.458 mV) and 8 % above the 300 of the long sweep (1.54 mV). The kit's
       coefficients, the area rule and the mirror's referral to the input
       were checked and match.
     - low
     - No change. The cause was not found; the model is pessimistic.
     - ``doc/sweeps/offset.txt``.
   * - M5
     - Only the driver's gate-drain capacitance follows the stage voltage. The
       gate capacitance at first stays at the final level, 940 fF at the
       start of a rise where the transistors have about 866 fF.
     - low
     - No change. Following it as well moved the settling times by less than
       0.3 ns.
     - Row ``model_settle``.
   * - M6
     - The first version's transistor step and noise decks were fast mode
       only, so a low-mode model would have been judged against fast-mode
       transistors.
     - low
     - The step deck takes the mode, and the long sweep judges the low-mode
       model against low-mode transistor steps (within 1.1 and 10.6 % at tt).
       The noise deck is used only in fast mode.
     - ``doc/sweeps/model_steps.txt``.

Checked and found sound in that review: every extraction formula of
``loop_from_admittances`` derived by hand (the pair's gm cancels the tail's
division and the body effect, and no capacitance is counted twice), the loop
gain against the loop bench at all corners and levels (unity-gain frequency
within 0.4 to 3 %, phase margin within 0.7 degree), the PSRR within 0.02 dB,
low mode at tt, steps of 0.25 V and 10 mV at tt within 9.2 and 3 %, and the
bench's exit status when a vector, an operating point or an include is
missing, a step does not settle or a figure is not finite. Not checked: the
cause of M4, which large-signal element shapes the fall, the Miller branch's
own parasitics, noise and offset in low mode, and low mode at the other
corners.

With the boost speed and the cascode the model followed the circuit. The pair,
the mirror and the driver now take the charge-based law from weak into
moderate inversion, which was the cause named in M1, and the cascode removed
most of the tail that M2 describes (0.25 mV settling in 86 to 117 ns on the
transistors). The agreement at 0.5 and 5 mV and the offset gap of M4 were not
run again, and M1, M2 and M4 stay open in the table above.

Release 2: boost and the cascode
--------------------------------

The plan for the boost speed and the drawn macro was read by a reviewer with
no part in it, who worked each case by hand from the kit's model cards and the
extracted figures of release 1. B6 comes from a sensitivity run of release 1's
extracted core. The table keeps each finding with the change made and the run
that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - Rz halved for boost: the pair and the driver run in moderate inversion,
       so the boost crossover is only about 1.6 times the fast one, and half of
       the fast Rz puts the zero too high. With the output switch's pole
       (0.27 kohm into 2 pF) boost keeps 54 to 55 degrees at ff_hot_1v62.
     - medium
     - Boost shorts only XRB and keeps XRF, 3.9 kohm with the switches, against
       3.6 kohm from Rz_fast fu_fast / fu_boost (``python -m thabu.size``). The
       output switch stays in every loop bench. Holding both ss_cold and
       ff_hot_1v62 also took a shorter driver (see the notes).
     - Rows ``pm_boost``, ``pm_boost_0v1`` and ``pm_boost_0v6`` at every corner,
       and ``make crossings``.
   * - B2
     - A 16 MHz floor at 0.1 V out in boost is out of reach: the driver keeps
       only a few millivolts over its saturation voltage there at ff_hot.
     - medium
     - 16 MHz at 0.35 V out and 12 MHz at 0.1 V out. Driver W 160 um at
       L 0.75 um holds it about 10 mV past VDsat at 0.1 V out in boost.
     - Rows ``ugb_boost``, ``ugb_boost_0v1``, ``headroom_boost`` and the boost
       settling rows at every corner.
   * - B3
     - The floorplan with the Miller network and the switches under all three
       upper blocks comes to about 6770 um2, over its budget.
     - medium
     - Drawn under the input stage and the bias row. With the blocks as drawn
       (4610 um2 against 4102 um2 planned) the macro still comes out over its
       budget.
     - The macro's area figure of ``signoff run signoff/thabu_macro.toml``,
       7202 um2 as drawn, over the budget (``doc/notes.rst``, Macro area).
   * - B4
     - The route budgets counted couplings that the signed-off output stage
       already had (9.25 fF stage to first, 16.2 fF stage to vbp).
     - low
     - The budgets hold only what the top's routes add. With the cascode the
       output stage itself has no stage-to-vbp coupling left and 5.5 fF stage
       to first (extraction of ``signoff run signoff/thabu_output.toml``).
     - ``make parasitics`` (``python -m thabu.routes``) on the macro's
       extraction against the blocks': 0.45 fF added from stage or out to
       first, none from stage or out to vbp.
   * - B5
     - From low to boost vbp moves about 160 mV through a series diode of lower
       gm, so its recovery is the longest, near 1 us.
     - low
     - The function bench goes through every change of speed and prints the
       recovery of each (``recovery_low_boost_ns`` and the others).
     - Function bench at every corner.
   * - B6
     - Each 0.5 V edge of stage kicked vbp by 8.7 mV at tt through the load
       array, and out carried a 0.5 mV tail for about 150 ns. 30 fF more from
       stage to vbp moved the tt rise from 90 to 149 ns.
     - medium
     - A PMOS cascode on the load, its gate 0.25 V under vbp through a
       resistor that carries the reference current. The load's drains no longer
       swing, and the drawn output stage puts no stage metal near vbp.
     - Rows ``settle_fine_rise``, ``settle_fine_fall``,
       ``settle_boost_fine_rise`` and ``settle_boost_fine_fall`` (0.25 mV) at
       every corner, and ``kick_mv`` of the settle bench.

Review of the boost circuit
---------------------------

The netlists of the boost speed and the cascode, and the function and settle
waveforms at the four corners with the core extracted, were read by a reviewer
with no part in the circuit. Each case was shown by a probe deck or by those
runs.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - Boost toggled in low mode moved out by 3.8 mV at tt and 5.5 mV at
       ff_hot for 110 to 195 ns. The boost switch's gate charge and the
       floating node between the two Rz switches went straight into tap. No
       figure saw it, since the low-mode windows end at the boost edge and
       ``glitch_mv`` counts only changes of speed.
     - low
     - The boost switch now sits between two switches on fast (XNZ1 to XNZ3),
       which keep its charge off rmid and tap in low mode, and XRF went from
       5.5 to 5 um to keep the boost Rz. The first run of ``make crossings``
       then showed 2.2 mV at ff_hot_rc_high when boost fell in low mode: the
       charge drove the floating nodes between the switches to -0.4 V and the
       outer switches conducted. Two PMOS gates of 34 fF on those nodes (XCZ1,
       XCZ2) hold them within 0.1 V, and the move is 0.002 mV there on a probe
       deck.
     - Row ``function_boost_ignored`` (at most 1 mV) at every corner, from the
       function bench's boost edges at 17 and 32 us in low mode.
   * - E2
     - With the cascode's gate line made by the reference current across
       250 kohm, the iref pin sat 0.25 V under vbp, 0.18 V at ss_cold in fast
       mode and 0.14 V in boost. A kit NMOS mirror as the reference sink lost
       8 to 9 % of its current there, and the pin took a 23 to 35 mV kick on
       every output edge.
     - medium
     - The cascode is a pfet_01v8_lvt whose gate sits on vbp at DC, through
       100 kohm that carries no current. Its low threshold leaves the load
       0.29 V or more past VDsat (headroom bench). The iref pin is vbp again.
     - Rows ``headroom`` and ``headroom_boost`` (load and cascode included) at
       every corner.
   * - E3
     - Under mismatch (30 samples at each of tt, ss_cold and ff_hot) the boost
       to fast current ratio has a sigma of 0.05 to 0.07 and 4 of 90 samples
       fall outside 1.9 to 2.2.
     - low
     - No change. The ratio follows one diode unit's mismatch, as the fast
       current already did (4.5 % sigma). The boost rows on settling, bandwidth
       and supply current carry their own margins. Row ``boost_ratio`` holds the
       ratio over process, supply and temperature only.
     - Row ``boost_ratio`` at every corner, without mismatch.
   * - E4
     - A wake into low mode takes 2.45 us at ss_cold, and the bench woke only
       into fast and boost.
     - low
     - The function bench wakes a third time, into low mode with boost high
       (ignored), and ``wake_ns`` takes the longest wake.
     - The function bench's ``wake_ns``, stated in the datasheet.

Checked and found sound in that review: every function and settle row at the
four corners, the measurement of the speeds and their windows, the operating
points of every pin state, the boost ratio at nominal (2.02 to 2.10) and over
0.7 to 1.3 uA of reference (1.97 to 2.11), changes between fast and boost
(3 to 5 mV at out), power-down from boost (12.9 to 26.2 mV), from fast and from
low. Not checked: the loop, gain, PSRR, noise, THD, headroom and supply benches,
PSRR through the cascode's gate, mismatch other than the boost ratio, supply
ramps, glitches on en, a missing reference current, and crossings other than
ff_hot_1v62.

Review of the boost compensation
--------------------------------

Finding B7 came from the review of the boost circuit as built. The mended
compensation (the native device in Rz, Cc of 1.15 pF, the wider boost
switches) was then read by a reviewer with no part in it, who ran the loop,
settle, function, PSRR, noise and THD benches at the four corners, eleven more
crossings of the ranges, 10 mV steps of a probe deck, operating points of the
Rz devices, and the loop with the load open. The figures of V1 to V3 are from
those runs, and the figures after each fix from the same decks on the circuit
as it stands. V4 comes from the model runs made while Cc was chosen.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B7
     - Boost at ss_cold kept 7.1 dB of gain margin (9.0 dB at 0.6 V out), and
       6 of 20 mismatch samples there fell under 55 degrees (49.5 worst). The
       poly Rz put the zero under the crossover in the cold, where gm1 is
       highest, and gm1 Rz set the loop gain above it.
     - medium
     - A native device (XNR) in series in fast and boost Rz, whose resistance
       rises with temperature as 1/gm1 does, Cc of 1.15 pF and a smaller Rz.
       Boost at ss_cold now keeps 13.6 dB, and its worst mismatch sample 70.8
       degrees (see the notes).
     - Rows ``gain_margin_fast``, ``gain_margin_low``, ``gain_margin_boost``
       (each also at 0.1 and 0.6 V out) at every corner, and
       ``pm_fast_mismatch``, ``pm_fast_0v6_mismatch``, ``pm_boost_mismatch``,
       ``pm_boost_0v6_mismatch`` over 20 samples at ss_cold and ff_hot_1v62.
   * - V1
     - With the load open (a 5 um MIM, about 50 fF, as with the sampling
       switch open) boost kept 9.7 dB of gain margin at ss_cold and 9.2 dB at
       fs, 1.62 V, -40 C with high resistors and low capacitors, with 93
       degrees of phase margin and no overshoot on a 10 mV step.
     - low
     - The wider boost switches (V2) raise it to 10.7 and 10.1 dB. Fast mode
       with the load open keeps 10.4 and 10.1 dB. No row holds the open load,
       since the loop there has over 80 degrees of phase margin.
     - ``signoff sim signoff/thabu.toml loop --at load_side=5`` at any corner,
       run by hand. Not in CI.
   * - V2
     - The three boost switches (nfet_01v8, W 4 um) read 0.89 kohm each at
       ss_cold and 0.39 kohm at ff_hot_1v62, so the boost Rz was 3.3 kohm at
       ss_cold against 3.0 kohm at ff_hot_1v62 and did not follow 1/gm1. The
       netlist's comment said the native device was most of the boost Rz; at
       ss_cold it was 37 % of it.
     - low
     - The switches are W 8 um (0.44 and 0.20 kohm), XNR went to W 2 um and
       XRB to 7 um. XNR is now two thirds of the boost Rz at ss_cold and four
       fifths at tt, and the comment says so.
     - Row ``gain_margin_boost`` at ss_cold (13.6 dB, was 12.6 dB with the
       narrow switches) and the boost phase margin rows at ff_hot.
   * - V3
     - Fast mode under mismatch at fs, 1.62 V, -40 C with high resistors and
       low capacitors (20 samples): sample 4 kept 9.97 dB of gain margin,
       11.5 dB nominal. Fast Rz is mostly poly (XRB), which follows the
       resistor corner.
     - low
     - Not changed further. With the present Rz the worst sample there keeps
       10.1 dB. The gain-margin rows are nominal, and the crossing is outside
       the configuration.
     - ``signoff sim`` of the loop bench at that crossing with 20 samples, run
       by hand (10.1 dB). Not in CI.
   * - V4
     - model_settle at ff_hot_1v62 reads 13.9 % (limit 15 %), and designs next
       to this one read 14 to 17 % at the ff corners. The falling step reaches
       the 1 mV band at a plateau near 1.1 mV while vbp recovers from its
       kick, and the model has no vbp (M2).
     - medium
     - Not fixed here. The row is met at every corner. The model needs vbp
       before the row has margin at the ff corners.
     - Row ``model_settle`` at every corner.

Checked and found sound in that review: one 0 dB crossing and no peaking in
any speed, level or corner, the first -180 degree point being the worst for
gain margin, 10 mV steps at 0.1, 0.35 and 0.6 V with at most 6.1 % overshoot
and no plateau near 1 mV or 0.25 mV, the native device off in low mode at every
corner (88 Mohm or more, against XRL's 36.8 kohm), its on-resistance flat
within 1 % over the signal range, power-down jumps of at most 26.8 mV, boost
ignored in low mode (0.003 mV), PSRR, noise and THD at the four corners. Not
checked: the native device drawn, mismatch at 0.1 V out and in low mode, the
open load with mismatch, charge injection at speed changes other than fast to
low.

Review of the drawn bias bank, Miller network and switch
--------------------------------------------------------

The three block scripts, their plots and their extracted netlists were read by
a reviewer with no part in the layout, who measured the drawn geometry from the
GDS and reran the loop, settle, supply and gain benches at the four corners on
copies of the extracted netlists edited for each case. Magic's extraction
gives the devices no SA and SB (the distances from each gate to the ends of its
diffusion), though the kit's pfet_01v8 model shifts threshold and mobility with
them, so the case of L1 gives the 83 units of 4 um by 1 um in the bias bank, the
tail and the load the SA and SB measured from the layout.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The bias diode's drain strip ended its diffusion (SA 8.03 um, SB
       0.29 um), and so did the first bank unit of the other diffusion, where
       every tail and load unit has a dummy on each side (1.58 um or more). A
       unit at SB 0.29 um drew 22.2 nA against 11.2 nA in mid-row at the same
       gate voltage. With the drawn SA and SB the fast supply current fell from
       72.8 to 44.1 uA at tt, ugb_fast read 7.90 MHz at tt and 7.35 MHz at
       ss_cold (limit 8), ugb_fast_0v1 6.65 to 7.04 MHz, boost_ratio 2.42 to
       2.78 (limit 2.2) and settle_fine_rise 158 to 205 ns (limit 150).
     - high
     - Two dummies on vbp now follow the diode (SB 2.87 um), the other
       diffusion begins on a vdd dummy and ends on a dummy on bank, so every
       unit sits at least one dummy from a diffusion's end (1.58 um).
     - The same edited netlists with the final geometry's SA and SB, run by
       hand at the four corners and not in CI: fast supply current 68.2 to
       70.6 uA, boost_ratio 2.05 to 2.14, ugb_fast 12.1 MHz or more,
       settle_fine_rise 136.9 ns at most. signoff cannot see this case.
   * - L2
     - The extraction puts 50.6 fF between stage and tap beside the MIM device;
       46.3 fF of it is metal4 over metal3 (550.5 um2 at 84 aF/um2) where the
       MIM's top plate, on tap, lies between the two. The device already holds
       that capacitance, so the simulated Cc is 1.20 pF where 1.15 pF is drawn.
       With the 46.3 fF taken out: pm_boost_0v6 at ff_hot 59.2 deg (signed off
       60.9), pm_boost_0v6_mismatch at ff_hot_1v62 59.4 deg (61.4),
       model_settle at ff_hot_1v62 14.2 % (12.2, limit 15). No row fails.
     - medium
     - Not changed. signoff's own extraction is what every bench simulates,
       and a project netlist cannot replace it, since it would hold under half
       of Magic's capacitance. The margins above are the ones to quote.
     - The reviewer's edited netlists (loop, settle and model benches at
       ff_hot and ff_hot_1v62, with 20 mismatch samples), run by hand.
   * - L3
     - The bias unit gates were 1.09 um from the n-well's edge, against
       1.99 um in the tail row and 3.05 um or more in the load array. The kit
       has no model for the well's proximity, so no figure shows it.
     - low
     - The bias row's tap ring moved out by 0.9 um, which puts its gates 2 um
       from the well's edge as in the tail row.
     - Geometry, measured from the GDS.
   * - L4
     - XRL's lower strip faced 2.8 um of open field along 11 um of its length
       instead of poly at 0.48 um.
     - low
     - A 6 um dummy strip on vss fills that side.
     - ``signoff run signoff/thabu_miller.toml`` (DRC, LVS).
   * - L5
     - thabu_bias is over its 150 um2 budget (338 um2 then, 478 um2 with L1
       and L3), and the five blocks sum to 4610 um2 where the plan had
       4102 um2, which leaves less of the macro's 6000 um2 for rings and
       routes.
     - low
     - Not changed. The resistor of the cascode gates takes 200 um2.
     - The macro's area figure of ``signoff run signoff/thabu_macro.toml``:
       7202 um2 with the top cell drawn, over the 6000 um2 budget, for the
       reasons in ``doc/notes.rst`` (Macro area).

Checked and found sound in that review: DRC (Magic's full rules, with the tap
distances, and the kit's KLayout deck) and LVS of all three blocks; the MIM's
top plate on tap and listed first, its bottom plate on stage with 13.8 fF to the
substrate against 3.9 fF on tap; XRC's eight strips with poly at 0.48 um on
both sides of each; the bias, tail and load units drawn by the same generator
at the same width, length, pitch and orientation; every n-well on vdd with a
tap tied in metal, every p-tap ring on vss, no floating well or substrate net;
no coupling from stage or out to vbp in the three blocks (0.002 fF from out,
0.007 fF from boost); 1 to 4 fF added to first, rmid and tap by each block,
which puts their poles above 1 GHz; the fast and fastb kicks on vbp near
0.3 mV. Not checked: the routes between blocks, which are still estimated loads.

Review of the drawn macro
-------------------------

The top cell's script, its plot, the LEF abstract and the extraction of the
whole macro were read by a reviewer with no part in the top cell. The reviewer
measured the drawn geometry from the GDS, ran the route reader on the macro's
extraction against the blocks', ran Magic's full DRC and the kit's KLayout deck
on the flat macro, and simulated the settle stimulus on copies of the
extraction with one added wire at a time, each wire drawn into a copy of the
GDS where the LEF left its metal free and extracted with signoff's own script.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The first LEF obstructed metal4 over only a corner of the macro, metal5
       nowhere, and metal3 only where the macro had metal3. One wire where the
       LEF allowed it coupled 6.30 fF to tap (metal5 over the Miller
       capacitor), 2.39 fF to first (metal3 beside first's bottom lane),
       1.75 fF to first (metal4 over first's drop), 1.67 fF to vbp (metal3
       beside the bias row's strip) or 1.21 fF to vbc. One 1.8 V edge on it
       moved out by 8.3, 4.6, 3.2, 1.6 and 1.0 mV at tt and held it outside the
       0.25 mV band for up to 47 ns. With the metal5 edge 110 ns after each
       step, settle_fine_rise read 153.3 ns and settle_boost_fine_rise
       139.5 ns (limits 150 and 125).
     - high
     - ``layout/lef.tcl`` obstructs metal3 to metal5 over the whole box, but
       for the ends of the metal3 pins at the edge; li1 to metal2 are
       obstructed by the drawn rings already. Grounded metal3 over the tap ring
       along the bottom and top edges keeps a neighbour's metal3 outside the
       macro off first's lane and vbp's strip. The datasheet forbids routes
       over the macro and asks for a clean iref route and inn route.
     - ``signoff run signoff/thabu_macro.toml`` (lef); the OBS lines of
       ``lef/thabu.lef``.
   * - M2
     - The macro was 7202 um2 against its 6000 um2 budget, and no row held it.
     - high
     - The budget is the goal ``thabu.area_um2`` of
       ``signoff/thabu_macro.toml``. Three floorplans were measured; the drawn
       one is 6908 um2 and the budget stays unmet (``doc/notes.rst``, Macro
       area).
     - ``signoff/pending`` (goal open, 6908 um2).
   * - M3
     - The LEF's box was the ring's metal, and the tap ring's implant and well
       reached 0.13 um past it, where a neighbour placed against the macro
       would overlap them.
     - medium
     - The tap ring sits 0.13 um inside the edge and the LEF takes the cell's
       own box (77.54 x 89.1 um); the pins reach the edge.
     - The LEF's SIZE against the GDS's bounding box; signoff's lef check.
   * - M4
     - inp and inn were metal2 pins on the left edge, en did not lie on a
       metal2 track, and vdd and vss were 1 um pins. inn (left edge) and out
       (bottom edge) are on different edges, so the loop closes outside the
       macro over at least 111 um, and fast runs 1.32 um from out along the
       switches' column (1.09 fF, about 1 mV at out at each mode change).
     - low
     - inp and inn reach the edge on metal3, the logic pins jog onto metal2
       tracks at 0.23 + 0.46 k um, and vdd and vss are 3 um pins. out stays at
       the bottom and inn on the left: inn is the sense input and is tied to
       out at the sampling capacitor, and the datasheet asks for a clean route.
       fast and out stay as they are, since fast changes only with a mode
       change, whose recovery (up to about 1 us) covers the step.
     - The LEF's pin lines; the datasheet's Integration section.
   * - M5
     - The extraction has no resistance. By hand, the vdd pin's single via1
       and the ring put about 12 ohm between the pin and the load array
       (1.4 mV at 120 uA in boost), and the output stage's vss strap with one
       via1 at each end about 28 ohm (3.4 mV, about 5 % against 1/gm6).
     - low
     - The vdd pin has three via1 cuts onto the ring and the output stage
       two vss straps 1.3 um wide with three cuts at each end. No row is at
       stake: boost_ratio reads 2.03 to 2.11 against 1.9 to 2.2.
     - Geometry, read from ``layout/thabu.tcl``; not simulated, since the
       extraction carries capacitance only.
   * - M6
     - The datasheet's wake-up time, wake peak, 0.25 mV settling and iref pin
       left out conditions under which they fail.
     - low
     - Each statement gives its conditions.
     - The Description, Timing and Integration sections of the datasheet.

Checked and found sound in that review: the route budgets (11.19 fF added to
first, 0.45 fF from stage or out to first, none from stage or out to vbp,
5.35 fF on vbp, against 15, 2, 4 and 100 fF); first on one metal3 lane that
crosses out, en, fast and boost at right angles and runs beside none of them
(0.23 fF from out, 0.10 fF from boost, function_boost_ignored 0.36 mV against
1 mV); inp and inn drawn alike (1.56 and 0.75 fF added, 8 ps through 10 kohm);
every PMOS body on vdd, every NMOS and resistor body on vss, one substrate net;
out 1.22 um of metal2 and rings of 1 um and 0.6 um, ample for the currents;
zero DRC errors in Magic and in the KLayout deck; the committed LEF equal to
the built one. Not checked: resistance of any route, antennas, and the macro
inside a chip.
