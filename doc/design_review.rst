Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding
below has its failing case, its severity, the fix we carry in the design and the bench,
row or test that covers it. Rows are those of ``signoff/receiver.toml`` and its locked
limits. The failing cases are the reviewers' own figures. Figures of the design in
findings 1 to 15 are from the schematic, in the sign-off run of ``.ci/run`` on a clean
clone of commit e072554, unless a row says otherwise. Findings 16 to 21 name their runs.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 10 22 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Power-down leaves the TIA pair conducting
     - ff_hot, pd high: the follower drives Rf into the input clamp and the unclamped
       replica biases itself through its load
     - breaks sleep_current
     - hvt PMOS headers in each copy's load branch and in the cascode bias string,
       clamps on both inputs, both gain nodes and the cascode gate
     - row pair_sleep (tia_pair bench, ff_hot), row sleep_current
   * - 2
     - Output-sense dividers hang from the outputs at vdd
     - ff_hot, pd high: 19 uA through 100 kohm dividers
     - breaks sleep_current
     - no divider: the error amplifier is an NMOS-input folded cascode whose input
       range reaches vdd
     - row sleep_current
   * - 3
     - Divider mismatch missing from the offset budget
     - every corner, 30 samples: a ratio error multiplies the 1.65 V common mode
     - breaks offset
     - no divider (finding 2); the input pair is large and laid as separate instances
     - row offset, 30 samples at every corner
   * - 4
     - CS plus follower stack has no headroom at ss_cold
     - ss, 1.71 V, -40 C: the gain node reaches 1.75 to 1.9 V
     - breaks transimpedance and data
     - one VGS in the stack: cascoded lvt common source with Rf from the gain node, so the
       gain node sits at the input's VGS. Headroom is checked as vdd less the gain node
       (at least 250 mV) and VDS - VDSAT of the input devices and cascodes (at least
       50 mV); the headers, clamps and footers are switches and are not in this check
     - rows pair_headroom and pair_vdsat_margin (tia_pair bench, every corner)
   * - 5
     - R_in = Rf/(1+A) does not hold at the line's frequencies
     - tt, 10 uA: a gain-node pole near 1 GHz lifts Z_in from 218 to 350 ohm
     - breaks bandwidth
     - open-loop pole at 3.0 GHz (tt, scratch run of the pair with its Rf opened),
       cascode against the Miller capacitance, Z_in(f)
       simulated on transistors before the line is synthesized
     - row pair_zin_spread (tia_pair bench, every corner); the bench writes Z_in(f); the
       model closes the pair's measured two-port into Z_in(f), row model_agreement
   * - 6
     - The line values do not close
     - with the photodiode as mC/2 and m = 0.6 the coil needs 47 nH
     - eats the bandwidth margin
     - numerical synthesis of the whole ladder (tools/synth_line.py, ``make line``) with
       the photodiode and the simulated Z_in(f) as its ends, bridged-coil end sections
       with m of 0.83 and 0.94 (printed by ``make line``), no coil above 20 nH
     - row bandwidth at every corner
   * - 7
     - The transimpedance chain falls short once Z0 is lowered
     - Z0 = 141 ohm gives 63.5 dBohm at tt and less at ff_cold
     - breaks transimpedance
     - Rf 2 kohm with a pre-stage gain of 3.1 and a CML gain of 0.55 at tt
     - row transimpedance at every corner (69.4 dBohm at tt, 66.6 dBohm at ff_hot, 64.9
       dBohm at the crossing ss_hot_poly_low)
   * - 8
     - Phase margin taken at the first crossing misses a later, worse one
     - the main loop with the line crosses unity several times
     - breaks stability_tia and stability_replica
     - Cf 20 fF across both Rf, C_rep 0.3 pF at rep_in, and the margin taken as the
       smallest over every downward crossing up to 10 GHz
     - rows stability_tia, stability_replica, stability_offset; tests/test_loopgain.py
       (three crossings in both orders, Tian's method against a closed form in ngspice)
   * - 9
     - The start-up figure had no time origin
     - ss_cold, 100 us ramp: timing from the ramp's start fails, from its end is vacuous
     - breaks startup or makes it vacuous
     - time from vdd reaching 95 % until the core current stays within 2 % of its final
       value, at 1 and 100 us ramps, plus the start-up branch current once running
     - rows startup and startup_branch_off; tests/test_settling.py
   * - 10
     - The degenerated sink does not fit 0 to 50 uA
     - tia_in near 0.5 V with 15 kohm leaves about 27 uA
     - minor
     - 7 kohm degeneration on a W 8 um, L 0.3 um sink, range stated as 0 to 25 uA of
       photocurrent; the sink reaches 45 uA at ss_cold for the pedestal and offsets
       (schematic, offset_range bench at iph_ua=45 run once while designing)
     - rows offset_range and offset_range_low_cutoff at 0 and 25 uA, every corner
   * - 11
     - Noise shares of sinks, coils and driver cannot be met
     - ss_hot: sinks 45 to 68 nA, coils 16 to 70 nA, driver 37 to 51 nA
     - minor
     - shares of 70, 70 and 50 nA; the noise bench splits its total by source
     - row noise; figures in_*_na of the noise bench (tools/noise_split.py); the model's
       noise by source (model_noise_*_na of the model bench)

Cases from a second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 10 22 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Start-up and wake-up pass when the bias never starts
     - a start-up branch too weak to lift the core: the core carries only leakage, which
       is also its final value, so it reads as settled at once; in wakeup the outputs sit
       at vdd and the differential output never moves
     - hides a dead receiver
     - startup checks the final core current against its design value (within 80 %,
       because a constant-gm current spreads 17 to 38 uA over the corners and the crossing); wakeup checks
       the final supply current, output common mode and differential offset against
       normal operation. A receiver that fails these reads as not started within the
       record
     - planted fault tests/faults/startup_gate_tied.patch, caught by rows startup and
       wakeup; tests/test_settling.py and tests/test_wakeup.py

Review of the architecture as built
-----------------------------------

The design departs from the plan in a few places: the TIA sets its own current, the
driver's pre-stage is pseudo-differential and biased by the TIA's DC level, the error
amplifier is a folded cascode with no divider, and the line's middle section sits at
244 ohm. A reviewer who had no part in the design worked cases through these, on the
project's benches and on decks of its own at the corners and at crossings of the
specification's ranges.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 10 22 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Nothing in the gain chain tracks the poly corner
     - ss, 85 C, 1.71 V, poly low: 62.6 dBohm
     - breaks transimpedance at a crossing
     - pre-stage load 300 to 400 ohm; 64.9 dBohm there
     - corner ss_hot_poly_low in signoff/receiver.toml, where every row without a
       corner list runs
   * - 14
     - The pedestal is smaller than the dark correction
     - ss_cold, no light, 30 samples: 8 samples leave the loop open, up to -8.3 mV
     - medium: the receiver is uncorrected when dark
     - 10 uA pedestal copied from ib_loop, sink reaching 45 uA, integrator 4.6 pF
     - row offset_ends, 30 samples at 0 and 25 uA at every corner
   * - 15
     - Supply power misses the plan's 25 mW target and grows with the supply
     - tt at 1.80 V: 26.7 mW; tt at 1.89 V: 29.6 mW; ff_hot 38.1 mW (reviewer's runs,
       before the fixes; 26.5 mW at tt in the run of e072554)
     - minor: the locked row is judged at 1.80 V, where it passes
     - none yet; the currents are not trimmed in this first cut
     - row power at tt

Checked and found sound by the reviewer: the pair's current, Z_in, headroom and power-down
over nine corners and crossings; the line against Z_in (the worst peaking is 1.8 dB at
ff_cold, where Z_in is 203 ohm against a 244 ohm line, and PRBS5 still shows no error);
every loop's phase margin at six cases; the pseudo-differential pre-stage and CML
operating points; the folded cascode's input range; the sink range; power-down and
wake-up at 1.71 V.

The offset, ac, noise and PRBS benches start from an operating point with pd low. With
the start-up injector disabled, ngspice still finds the conducting state there, so those
benches cannot show a bias that fails to start. The startup and wakeup benches, which
begin from zero supply and from power-down, are the ones that must.

The drawn core and the crossings
--------------------------------

The pair was drawn with gdstk and every receiver row now simulates its extracted
netlist. The cases below were worked on the layout, its extraction and the crossings of
the specification's ranges. Figures are from the sign-off run of ``.ci/run`` on a clean
clone of commit 62a22ee (extracted pair) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 10 22 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Gradients across the core would offset main against replica
     - a linear gradient in VT or sheet resistance across a 60 um core, with the two
       copies drawn side by side
     - not shown: no gradient is simulated, and the extracted netlist carries none
     - input devices, cascodes and headers each in one row of ABBA units with shorted
       dummies at both ends, both centroids on the row's middle; Rf, loads and Cf of both
       copies mirrored about the same line with dummy strips
     - LVS of tia_pair (the dummies are dropped as shorted); row offset with 30 samples;
       ``make mismatch`` (200 samples, worst 2.5 mV). Gradients are not simulated
   * - 17
     - Wire capacitance on the gain nodes and inputs exceeds the estimates
     - extracted tia_out 23.8 fF, rep_out 21.8 fF, tia_in 12.8 fF, rep_in 32.0 fF
       against estimates of 15, 15, 10 and 10 fF (``make wiring``)
     - minor: the worst bandwidth is 1818 MHz, the worst Z_in spread 7.6 %, the main
       loop's margin 97.0 deg
     - cascode drain and source met1 split over the finger halves (tia_out to main_x
       from 14.7 to 7.2 fF); outputs kept on short met2 buses
     - rows bandwidth, pair_zin_spread, stability_tia and stability_replica on the
       extracted pair at every corner
   * - 18
     - The replica is not an exact mirror of the main copy
     - rep_out's trunk crosses the tia_out bus, and tia_out carries 2 fF more than
       rep_out; rep_in runs on to C_rep
     - minor: a 2 fF difference on a 24 fF node, and C_rep swamps rep_in
     - none; the difference is in the extracted netlist that every bench simulates
     - rows offset and stability_replica on the extracted pair
   * - 19
     - Narrow drain strips carry the full branch current
     - 0.23 um met1 over each header and TIA finger carries up to 0.375 mA, 1.6 mA/um
       (worked by hand from the drawn widths and 3 mA a copy in the tia_pair bench)
     - minor: under the 2.8 mA/um average limit of met1 at 90 C in the kit's
       technology LEF
     - header drains widened below the diffusion; supply buses 2.9 and 3.2 um of met1,
       output and header buses 1.5 um of met2
     - none in CI: signoff checks no current density
   * - 20
     - Fast devices at low supply draw the most power
     - ff, 1.71 V, 85 C, poly low: 30.6 mW (``make crossings`` on the work tree of
       62a22ee) against the 29 mW that the specification judges at tt
     - none against the specification, whose power row is at tt (26.5 mW)
     - none; the TIA and driver currents are set by poly loads and grow as poly falls
     - row power at tt; ``make crossings`` prints the other cases
   * - 21
     - The plan's planted faults did not fit the design as built
     - a schematic fault inside tia_pair is no longer simulated once the pair is drawn;
       the driver's output footer tied on leaves the sleep current unchanged because
       ib_drv is clamped in power-down
     - a fault that cannot fail proves nothing
     - transimpedance fault moved to the driver's pre-stage loads (half length); power-down
       fault is the start-up enable switch gated by vss; layout fault is the replica Rf
       one square short
     - faults driver_load_half (transimpedance, 61.4 dBohm at ss_hot_poly_low),
       startup_enable_on (sleep_current, 11.7 uA at ff_hot), replica_rf_short (lvs)

Crossings checked with ``make crossings`` on the work tree of 62a22ee and before that on
the schematic of 1477004: ss_cold, ff at 1.71 V and 85 C with poly low, ff at 1.71 V and
85 C with poly high, and ff at 1.89 V and -40 C with poly high. Every judged row held at
each of them (figures in the README), so none became a corner of ``signoff/receiver.toml``.

The model and the long records
------------------------------

The model was built after the corners closed. It adds a bench, a project row and a fault
and changes no block, so the architecture did not change. Its own cases:

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 10 22 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A model fitted at one corner can agree there by chance
     - a lumped TIA with a fixed gain would track the transistors at tt and drift at the
       process and poly corners, where gm, Rf and Cf move apart
     - would hide a wrong model
     - every parameter is fitted from block runs at the corner itself, and the
       agreement is judged at the five corners and ss_hot_poly_low (worst 1.48 % at
       ss_hot, model bench runs of 6d95b06)
     - row model_agreement at every corner; row model_transimpedance and fault
       driver_load_half_model (61.1 dBohm at ss_hot_poly_low on a patched copy)
   * - 23
     - The model's noise is short below the low cutoff
     - ss_hot: the bench's input-referred density is 1087 pA/rtHz at 10 kHz, the model's
       66 (``make plots`` runs); the model has no noise of the error amplifier and takes
       the sink's noise in place, after the loop has acted
     - minor: the integrated noise differs by 0.7 % (177.3 against 176.0 nA)
     - none; the output noise near and below the cutoff is divided by a falling
       transimpedance and adds little to the integral
     - ``make records`` compares the totals at ss_hot; ``doc/datasheet_noise.png``
   * - 24
     - PRBS31 wanders far more than PRBS7 at the design's low cutoff
     - tt, 2^20 bits of PRBS31 through the model: the levels wander by 29.5 % of the eye
       and sensitivity falls from 2.39 to 3.72 uA OMA (1.9 dB); 300 bits near bit 262,700
       carry 90 % of the error rate (``make records``)
     - none against the specification, which judges PRBS7 and no sensitivity
     - none; a lower cutoff needs a larger integrator and a longer wake-up
     - ``make records`` outside CI, figures in the datasheet

Second phase: signal strength, input range and photodiode supply
----------------------------------------------------------------

The second phase adds the photodiode supply with its rssi copy, the offset loop's coarse
range with its range flag, and the pair's gain step. Its plan was reviewed before design
work by a reviewer with no part in it (findings 25 to 29), and the same cases were worked
again on the receiver as landed before the second phase (findings 30 to 35). Figures of the
design are from single-bench runs of every corner on the work tree of commit ad98987 (extracted pair, the new blocks as schematic) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 10 22 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - A slow regulator on pdbias has almost no phase margin
     - ss_hot: the photodiode is a current source, so the pdbias pole is the pass device's
       output conductance against 100 pF, from 230 kHz at 500 uA down to 0.5 kHz at 2 uA;
       with the amplifier's pole dominant the margin is 1 to 18 deg
     - breaks the rssi row and the supply loop's stability
     - loop compensated at pdbias (101 pF); a wideband error amplifier whose gate load is a
       resistor beside a diode copy of the pass device, so its gain falls from about 10 at low
       light to about 1 at 1 mA and its pole stays clear of crossover
     - row stability_pdsupply (at least 53.4 deg, ff_cold at 100 uA)
   * - 26
     - One integrator cannot drive both sinks
     - tt and ff_cold: on the fine sink's window the high mode's loop gain is 2.2 times the low
       mode's and the low cutoff reaches 1.06 to 1.64 MHz
     - breaks the range row or the no-chatter rule
     - the coarse sink has its own integrator (3.2 pF) and error amplifier, scaled so that the
       high mode's loop gain is near the low mode's; it waits at its start level in the low mode
     - rows range_low_cutoff and range_offset at 0, 25, 100 and 500 uA (worst 5.7 mV at ss_hot and 790 kHz at ff_cold, both at 500 uA)
   * - 27
     - The gain step moves the differential offset
     - tt, 3 sigma: the dark correction is a current whose effect scales with Rf, so a mode
       change moves the loop state by about 17 uA
     - eats the burst and hysteresis margins
     - set at 70 uA of fine drive, clear below 150 uA of coarse drive with a 112.5 uA
       high-mode pedestal at rep_in (37.5 uA of net sink); in the high mode the fine
       integrator is tied to the level of a 22 uA fine sink
     - rows burst_mode_changes (exactly two) and burst_recovery at every corner and over 30
       samples at tt (worst recovery 1.06 us at ss_cold, 0.32 to 0.84 us over the 30 samples, two changes everywhere); fault flag_no_hysteresis
   * - 28
     - 5 fF at tia_in cannot be met
     - ss_cold: an lvt switch at L 0.5 needs 25 to 60 um, and a 500 uA sink adds 24 to 40 fF
     - minor for the specification's rows
     - 80 fF budget; the switch is 48 um at L 0.5 on the feedback-pin side (about 24 fF at
       its terminal), the coarse sink sits behind 250 ohm and a 10 um switch on its drain side
       that opens in the low mode (the sinks' port is about 30 fF), and the line was
       synthesized again against the extracted pair with its gain step, end sections held to m
       of 0.9 or less. At ss_hot the response runs within a few tenths of a dB of -3 dB from 1 to
       1.6 GHz, so the bandwidth figure there moves by hundreds of MHz for a few fF
     - row bandwidth at every corner (worst 1524 MHz at ss_hot); the model bench counts the switch's
       capacitance at the feedback pin
   * - 29
     - A decap cannot help the ripple bench and can resonate at its tone
     - with 1 nH of supply inductance, 200 pF resonates at 356 MHz and raises 400 MHz ripple on
       the die 1.8 to 2.8 times
     - minor
     - no decap in this phase; decoupling belongs to the macro's assembly, damped, with the
       supply impedance stated
     - rows ripple_data and ripple_eye, with the ripple in series with an ideal supply
   * - 30
     - Supply noise enters the input through the photodiode
     - tt: with the cathode on vdd and C_rep on vss, 20 mV pp at 400 MHz on vdd drops the
       PRBS9 eye from 97 % to 31 %, and the rejection is 6 dB at 100 MHz
     - breaks a link on a noisy switch-chip supply
     - the cathode goes to pdbias, which the pass device and 101 pF hold quiet, and C_rep
       returns to pdbias, so what remains enters both inputs alike
     - row supply_rejection (at least 27.1 dB at 100 MHz); rows ripple_data and ripple_eye (no errors, worst eye 88.7 % at ff_cold)
   * - 31
     - Strong light drives the TIA input past the devices' rating
     - 1 mA pp PRBS7: tia_in reaches 1.9 V at tt and 2.3 V at ss_hot, beyond 1.95 V, and the
       output rails with under 1 mV pp of data
     - breaks reliability and data
     - the coarse sink takes up to 500 uA and the gain step cuts Zt by about 12 dB
     - rows overload_errors, overload_tia_in and overload_reverse_bias (no errors, tia_in at most 0.92 V, pdbias - in at least 0.40 V), which start in the high mode; the approach to it is covered by the acquisition rows of finding 36
   * - 32
     - The offset loop winds up
     - tt: after 5 us at 500 uA the output needs about 1.25 us to come back within 10 mV
     - eats the burst row
     - the fine integrator is pinned in the high mode and the coarse integrator waits at its
       start level in the low mode, so neither runs to a rail; an unwind pair pulls 5 uA more
       out of the coarse integrator while the output stays below about -50 mV in the high mode
     - rows burst_recovery and burst_recovery_mismatch
   * - 33
     - Each input unit's drain current passes one via
     - 0.39 mA at tt and 0.51 mA at ff_cold through a single cut, against 0.29 mA per via cut
       at 90 C in the kit's technology LEF
     - breaks electromigration life
     - each input unit's drain meets its cascode's source on met1, so that current crosses no
       cut; every other path has cuts for its current
     - ``make wiring`` prints the worst current per cut (worst 0.274 mA per via2 cut against 0.48 mA on the work tree of ad98987); not in CI, since signoff
       checks no current density
   * - 34
     - An output DC-coupled to a load terminated below vdd draws current in power-down
     - pd high: both outputs sit at vdd through 50 ohm, so a 50 ohm load terminated to 1.2 V
       draws (1.8 - 1.2) / 100 ohm = 6 mA from each output through the back-termination
     - breaks the system's power-down, not the macro's row
     - the datasheet and README state the loads the outputs take: AC coupling, or a CML
       input terminated to vdd
     - none in CI; the sleep bench has no DC load
   * - 35
     - The coils are ideal
     - the specification sets lumped coils with Q 8 at 1 GHz, and the line uses them; the kit
       ships three spiral models (ind_03_90, ind_05_125 and ind_05_220) with up to 224 fF to
       substrate at each port
     - unknown: no line built from the kit's spirals has been simulated
     - none; the specification puts the coils outside the core as lumped elements
     - none

Strong light at any moment
--------------------------

A review of the second phase as landed (green on a clean clone of 2476b34) found the
receiver unprotected on its way into the high mode. Its key cases were run with the drawn
pair extracted and the photodiode given its junction (a diode with is = 1 pA and n = 1.2),
so that light the receiver cannot take forward-biases it. The failing cases are the
review's own figures. Figures of the design are from the runs of 44ff389 (every bench at its
rows' corners, extracted pair) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 10 22 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - Strong light is unprotected until the range flag sets
     - wake-up with 500 uA present: tia_in peaks at 2.16 V at tt with the photodiode
       forward-biased by 0.62 V; at ss_hot tia_in sits at 1.34 V for about 4 us and the
       output is back within 10 mV about 7 us after release; with 1 mA present tia_in
       reaches 2.11 V at tt
     - breaks the devices' 1.95 V rating and the photodiode's bias at every link start
     - the headers and the four clamps of the pair share one gate, which falls only once the
       cascode gate is up; a diode-connected lvt guard across Rf in each copy holds tia_in
       at the gain node's floor plus one VGS until the flag sets, and Cf shrinks so that the
       feedback capacitance stays as it was; a start-up boost on the loop's mirror gate and a
       slew assist set the flag within about 1.4 us of release (scratch wake-up deck, extracted
       pair, tree of e935f95); the guard and the larger input clamp add about 22 fF at tia_in
       (ac of the extracted strips at tt), about 76 fF of the 80 fF budget with the gain switch
       and the sinks
     - rows acquisition_tia_in, acquisition_reverse_bias and acquisition_settling at 500 uA
       and 1 mA, and acquisition_step_tia_in, acquisition_step_reverse_bias and
       acquisition_step_errors at every corner: tia_in at most 1.14 V and pdbias - in at
       least 0.31 V from power-down through wake-up, the output within 10 mV 1.0 to 2.2 us
       after release with 500 uA; after the step tia_in at most 1.13 V, pdbias - in at least
       0.30 V and no errors
   * - 37
     - Power-down does not hold the photodiode reverse-biased in strong light
     - 1 mA at tt, pd high: pdbias falls to 0.70 V while `in` sits at 1.29 V, because the
       20/0.5 hold saturates; at ss_hot with 500 uA pdbias is 1.32 V
     - a parked lane with the far laser on forward-biases its photodiode
     - a 60 um hvt hold that lets go only once the supply's bias is up, and a 4 um input
       clamp in each copy, which holds tia_in at 0.20 V with 1 mA at ss_cold (scratch deck,
       schematic pair)
     - row acquisition_reverse_bias, whose record starts in power-down; fault
       hold_released_early, the hold's pull-up gated by vss instead of pbias
   * - 38
     - The overload rows never see the approach
     - the overload bench forces the latch high by ``.ic`` over 115 ns, and the burst bench
       records no tia_in
     - finding 36 goes unjudged
     - the acquisition benches record tia_in and pdbias - in over the whole record, from
       power-down through wake-up with 500 uA and 1 mA present, and from 10 uA in the low mode
       through a step to PRBS7 of 0 to 1 mA
     - the rows of finding 36; the overload bench's comment says that it starts in the high
       mode
   * - 39
     - Operating points rest on ngspice's transient fallback with no check of their state
     - rssi bench at 500 uA at ss_hot: the flag sits at 1.48 V, half-set; the stability
       bench's supply-loop probes at 100 uA to 1 mA have no hold and no check
     - a figure of a state that the receiver never reaches
     - the rssi, stability, stability_high and rssi compliance decks hold the flag in the mode
       expected at their current through 1 kohm, and give figures only if the hold carries
       under 10 nA, the flag sits at its rail, pdbias lies between vdd - 0.45 V and vdd and
       the photodiode is reverse-biased; otherwise they print a failure line
     - rows rssi_accuracy, rssi_mismatch, stability_pdsupply, stability_tia_high and
       stability_replica_high
   * - 40
     - The flag's thresholds are judged over mismatch at tt only
     - ss_cold, 30 samples: one recovered in 3.05 us and three changed mode once; every
       threshold scaled with ib_loop, so the flag cleared only below 22.3 uA of light at
       ss_cold against the burst's 10 uA
     - a burst can leave the receiver in the high mode at low light
     - each threshold has an ib_loop part that cancels the pedestals and a part from a VGS
       over a poly resistor for the light itself; the clear comparator is a three-finger
       copy, the coarse amplifier is drawn larger and the unwind pair is wider
     - rows burst_recovery_mismatch and burst_mode_changes_mismatch at tt and ss_cold
       (0.31 to 0.41 us at tt and 0.57 to 1.00 us at ss_cold, two changes in every sample)
   * - 41
     - Mode changes under data are not judged
     - each change moves the differential output to about -100 mV for 0.4 to 0.55 us, and no
       bench ramps the light slowly through both thresholds with data on it
     - a slowly fading link could chatter between the modes unseen
     - the ramp_data bench: PRBS7 of 20 uA pp on a 10 uA/us ramp from 20 to 105 uA and down
       to 12 uA
     - row ramp_mode_changes at every corner; the disturbance of each change is printed and
       given in the README

A flat high mode
----------------

A review of the receiver as landed (work tree of 2476b34) found the high mode's response
peaked, with 5 to 9 dB over the corners. Its case was run on the drawn pair extracted, with the
range flag held set through 1 kohm as the range bench holds it. The failing case below is from
the ac_high and eye_high benches on the work tree of db65239, the design before the fix.
Figures of the design are from the runs of 230c7a1 (every bench at its rows' corners,
extracted pair).

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 10 22 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - The high mode rings on the line
     - tt at 500 uA: |Zt| peaks by 7.5 dB near 1.2 GHz, because the gain step across Rf cuts
       the TIA's input impedance to about 90 ohm against the line's 234 ohm; the PRBS7 eye of
       100 uA pp about 150 uA is 81.8 % at tt, 74.1 % at ss_hot and 65.1 % at ff_cold
     - closes the eye of strong light at every link in the high mode
     - the TIA's open-loop gain steps down with Rf: in the high mode a sink takes about 1 to
       1.5 mA from each cascode node and a 64 ohm resistor degenerates each input device, so
       Z_in stays near the line's and tia_in within 0.05 V of its low-mode level; the
       degeneration's shorts open over 3 to 5 us after the flag sets, so light still in the
       guards meets undegenerated devices; 12 um fingers in the shorts and 4.3 um loads keep
       the low mode's |Zt| within 0.26 dB of what it was at 1 GHz at ss_hot (-3.27 against
       -3.01 dB, extracted pair)
     - rows high_peaking and high_bandwidth at 100 and 500 uA, high_eye and high_errors at 150
       and 500 uA, at every corner (peaking at most 0.82 dB, bandwidth at least 790 MHz, eye at
       least 90.4 %, no errors); the step from the low mode is printed (11.5 to 13.1 dB);
       stability_high (at least 109.8 deg); the fault high_short_held, which holds the shorts
       closed (4.8 dB of peaking at tt)


A steady light at a threshold
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 10 22 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - The flag chatters at a steady light just past its set at cold
     - ss_cold slow ramp: four changes
     - data lost at each change
     - the coarse starts at the set's drive and waits for the fine pin; Schmitt triggers
     - the slow_ramp and hold rows
