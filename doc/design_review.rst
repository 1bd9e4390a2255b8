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
