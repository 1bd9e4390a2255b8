Design failures
===============

Each entry is a failure met while designing, with what was seen, why, and what changed.
Figures are from the schematic at the corner named, in single-bench runs made while
designing (``signoff sim``) or in the review's own decks where the entry says so.

TIA loop gain too low without a cascode
---------------------------------------

- Symptom: the first TIA core (a resistor-loaded nfet_01v8_lvt at L 0.15 with Rf from the
  gain node) gave an input resistance of 306 ohm at tt against about 200 ohm expected.
- Cause: the lvt device at L 0.15 has gm/gds of only 14 (tables/gmid.md), so its own output
  resistance (about 450 ohm) loaded the 300 ohm load and the open-loop gain fell to 5.6.
- Fix: an lvt cascode on the input device, biased from a gated resistor and diode string.
  The open-loop gain is now set by gm times the load, near 9, and the Miller capacitance of
  the input device is gone.

Shared cascode gate coupled the gain node
-----------------------------------------

- Symptom: |Z_in| of the pair rose from 236 ohm at 10 MHz to 277 ohm at 500 MHz, with an
  inductive part at 100 MHz.
- Cause: the cascode gate was left at the bias string's impedance (about 3 kohm) with the
  gate capacitance of both cascodes on it, which placed a pole-zero pair near 180 MHz.
- Fix: a 1.9 pF MIM capacitor holds the cascode gate at AC ground. |Z_in| is now flat
  within 3 % from 10 MHz to 1 GHz.

TIA headers leaked in power-down
--------------------------------

- Symptom: the pair alone drew 8.6 uA in power-down at ff_hot (limit for the pair 2 uA,
  for the whole receiver 5 uA).
- Cause: the 120 um pfet_01v8 headers at L 0.15 leak about 36 nA/um at ff, 85 C, and the
  gain-node clamp gives that leakage a path to ground.
- Fix: the headers are pfet_01v8_hvt, which leaks about 5 pA/um there. The pair now draws
  2 nA at ff_hot. The bias block's enable buffers met the same leakage (410 nA) and were
  redrawn with pfet_01v8 at L 0.25.

Input device near triode at ss_hot
----------------------------------

- Symptom: Z_in reached 346 ohm at ss_hot and the input device's VDS - VDSAT was 56 mV.
- Cause: the cascode bias left only 0.24 V across the input device, so its gm dropped.
- Fix: the lower resistor of the cascode bias string was raised from 10 to 13 kohm, which
  lifts the input device's VDS by about 0.1 V. Z_in at ss_hot fell to 318 ohm and the
  margin rose to 118 mV.

Line synthesis returned a peaking network
-----------------------------------------

- Symptom: the first synthesis, asked only for bandwidth, returned a 365 ohm line whose
  middle section had a 13 GHz cutoff.
- Cause: nothing held the image impedance of the middle section in its intended range.
- Fix: tools/synth_line.py now penalises an image impedance outside 150 to 260 ohm, a
  cutoff under 2 GHz and more than 0.5 dB of ripple to 1 GHz.

A bias that never started passed its benches
--------------------------------------------

- Symptom: with the start-up injector's gate tied to vdd, the bias stayed at zero current,
  yet a settling measurement reads a flat zero as settled at once, and the wake-up output of
  a receiver that never woke sits still at 0 V differential.
- Cause: settling alone says nothing about the final state.
- Fix: the startup bench checks the final core current against its design value, and the
  wakeup bench checks the final supply current, output common mode and differential
  offset against normal operation. A receiver that fails these is reported as not started
  (or not woken) within the record. The planted fault tests/faults/startup_gate_tied.patch
  keeps both checks honest.

Transimpedance under 63 dBohm with slow devices and low poly
------------------------------------------------------------

- Symptom: in the review's decks, at ss, 85 C, 1.71 V with the poly at its low corner,
  the transimpedance was 62.6 dBohm (limit 63), while the five corners of the
  specification all passed.
- Cause: Rf, the pre-stage load and the CML load all fall with the poly, and the
  pre-stage current follows the TIA's own VGS, so nothing in the chain tracks the poly.
- Fix: the pre-stage load was raised from 300 to 400 ohm (stage gain 2.3 to 3.1). The
  crossing now gives 64.9 dBohm (sign-off run of e072554), and it is kept as the corner ss_hot_poly_low of the
  project's configuration, where every row without a corner list runs.

Pedestal smaller than the dark correction
-----------------------------------------

- Symptom: in the review's runs at ss_cold with no light, 8 of 30 mismatch samples left
  the offset loop open (main sink cut off) and read up to -8.3 mV uncorrected.
- Cause: the pedestal at rep_in was 2.4 uA at tt and 1.5 uA at ss_cold, against a dark
  correction with a sigma of 1.8 to 2 uA; it was set in weak inversion by a resistor and
  fell with temperature.
- Fix: the pedestal is a 1:1 copy of the ib_loop diode (10 uA at tt, 6.8 uA at ss_cold),
  the main sink's degeneration fell from 12 to 7 kohm so it reaches 45 uA at ss_cold, and
  the integrator grew from 2.3 to 4.6 pF to hold the low cutoff between 250 and 740 kHz.
  The project's row offset_ends runs 30 samples at 0 and 25 uA at every corner.

Start-up window too narrow for the crossing
-------------------------------------------

- Symptom: at ss_hot_poly_low the startup bench read 25 and 30 us, the "not started"
  lower bound, although the bias had started.
- Cause: the final core current there is 37.7 uA, outside the 50 % window about the
  25 uA design value. A constant-gm current follows 1/(mobility R^2), so low poly and
  slow devices at 85 C both raise it.
- Fix: the window is 80 % (5 to 45 uA). A core that never started carries nanoamps and
  still falls outside it, as the planted fault shows.

Cascode fingers coupled the gain node to its own source
-------------------------------------------------------

- Symptom: in the first extraction of the drawn pair, tia_out carried 14.7 fF to main_x
  (the node between the input device and its cascode), which adds to the gain node's load.
- Cause: each cascode finger had met1 over its whole drain and source strips, so the
  drain and source metal of every finger ran side by side for the full 6 um.
- Fix: the drain strips carry met1 only over the upper half of the finger and the source
  strips only over the lower half. The coupling fell to 7.2 fF (extractions made while
  drawing with ``signoff extract signoff/tia_pair.toml tia_pair``).

Device probes lost in the extracted pair
----------------------------------------

- Symptom: the tia_pair bench read VDS and VDSAT of the main input device and cascode by
  their instance names, which the extracted netlist does not keep (its devices are X0,
  X1 and so on), so the headroom rows could not run on the drawn core.
- Cause: Magic numbers the devices it extracts. Net names survive the LVS match, device
  names do not.
- Fix: the bench holds copies of both devices whose terminals follow the pair's nodes
  (tia_in, main_x, cas_g, tia_out) through unity VCVS, and reads VDSAT from the copies.
  On the schematic the copies read 172.2 mV at tt and 84.6 mV at ss_hot_poly_low (single
  runs with ``signoff sim``), as the probes had (172.2 mV in a single run at tt, 85 mV in
  the sign-off run of e072554).

Noise spectrum lost in the model's pair deck
--------------------------------------------

- Symptom: the pair deck of the model bench wrote no noise file, and its log read "no such
  plot named noise1".
- Cause: ngspice numbers its plots on from the analyses before it in the same run. After an
  operating point and three ac runs the noise spectrum was noise3 and its integral noise4.
- Fix: the decks of the model bench step back with ``setplot previous`` after each noise
  run, which reaches the spectrum whatever ran before it.

Driver zero fitted out of reach
-------------------------------

- Symptom: the first fit of the driver's gain to a pole pair and a zero returned the zero at
  1.8e20 Hz at tt (model bench while designing).
- Cause: the driver's response to 10 GHz has no zero that shows. The third parameter only
  let the fit wander.
- Fix: the model holds the driver as its DC gain and two poles (4.8 and 29 GHz at tt, with
  a worst error of 1.8 % to 10 GHz, model bench at tt on the work tree of 6d95b06).

Photodiode return with no AC ground
-----------------------------------

- Symptom: once the photodiode's cathode and C_rep moved from vdd to pdbias, the schematic's
  bandwidth at tt fell from 1968 to 1396 MHz, and to 876 MHz with C_rep still on vss
  (single ac runs on the schematic at tt, with pdbias fed by a plain 20 um PMOS header and
  no capacitor).
- Cause: the photodiode's own 0.3 pF closes the signal loop through pdbias. With only the
  header's resistance from pdbias to vdd, part of the signal current circulates through the
  photodiode's capacitance instead of reaching the TIA, and C_rep no longer holds the
  replica's input at AC ground.
- Fix: pdbias carries at least 100 pF on chip (1.6 ohm at 1 GHz). With the capacitor in
  place the bandwidth at tt is back to 1968 MHz, and the gain-step switch costs almost
  nothing.

The model bench missed the gain-step switch
-------------------------------------------

- Symptom: with the gain step's switch in the pair the model's input capacitance did not
  change, because the pair deck holds each feedback pin at AC ground.
- Cause: the open switch hangs from the feedback pin, which is the input only in the
  receiver, where tia_fb joins tia_in.
- Fix: the pair deck also drives both feedback pins with gates and gain nodes shorted, and
  the bench adds the shunt capacitance found there (26.5 fF on each copy at tt, first-cut
  switch, model bench on the schematic) to each input.

Follower on the pass device's gate could not throttle it
--------------------------------------------------------

- Symptom: with an lvt NMOS follower driving the pass device's gate, pdbias sat at vdd (VDS of
  0 to 50 mV) from 0 to 10 uA of photocurrent (schematic, tt, while designing).
- Cause: the follower's VGS of about 0.7 V with body effect kept the gate below vdd - 0.7 V,
  so the pass device could not be turned down below about 10 uA.
- Fix: the error amplifier drives a current into a gate load of a resistor beside a diode
  copy of the pass device, which reaches vdd.

RSSI cascode out of range at low light
--------------------------------------

- Symptom: at 2 uA the copy's drain sat 30 mV away from pdbias, and the rssi error grew with it.
- Cause: a wide lvt cascode needed its gate only 0.15 V below the copy's drain, so the
  amplifier that holds the copy's drain ran into its rail.
- Fix: a regular-threshold cascode, with a PMOS-input amplifier on level-shifted inputs.

Load regulation of the photodiode supply
----------------------------------------

- Symptom: the pass device's VDS reached 0.24 V at 500 uA and 0.41 V at 1 mA at tt, eating the
  photodiode's reverse bias.
- Cause: the diode copy in the gate load was a ninth of the pass device, which set too low a
  gain at high light.
- Fix: a twentieth copy, 21 kohm beside it and a 0.28 V reference drop. VDS at 500 uA is now
  0.20 to 0.22 V at every corner (schematic, single rssi runs).

RSSI cascode leaked in power-down
---------------------------------

- Symptom: the photodiode supply drew 0.52 uA in power-down at ff_hot.
- Cause: the cascode's gate was pulled to vdd, which forward-drove the lvt pair of its holding
  amplifier.
- Fix: the cascode gate is pulled to vss in power-down. The block now draws 0.75 nA there.

Gain-step switch on the gain node cost loop margin
--------------------------------------------------

- Symptom: with the switch between the second resistor and tia_out, the main loop's margin in
  the high mode fell to 51.9 deg at ff_cold.
- Cause: the switch's and the resistor's capacitance sat on the gain node and added phase lag
  inside the loop.
- Fix: the switch sits on the feedback-pin side. The margin in the high mode is at least 67.9 deg
  at every corner (scratch deck with the gain step closed, extracted pair).

Bandwidth at ss_hot hangs on a flat stretch
-------------------------------------------

- Symptom: with the gain step drawn, the bandwidth at ss_hot read between 925 and 1171 MHz
  from one small change to the next, against 1818 MHz before.
- Cause: from 1 to 1.8 GHz the response at ss_hot lies within about 0.3 dB of -3 dB, so 0.1 to
  0.2 dB of added droop near 1.2 GHz moves the crossing by hundreds of MHz.
- Fix: the switch's input terminal on the smaller strips and the line synthesized again against
  the extracted pair with its gain step. The reading is a fragile figure and is left as such:
  it stays well above the 600 MHz of the row.

Range flag glitched at wake-up
------------------------------

- Symptom: the flag set and then cleared 0.8 us after power-down was released.
- Cause: both comparator nodes float while the PMOS bias settles, and the Cgd of their PMOS
  sources pulls them down.
- Fix: 200 fF of MIM to vdd on each comparator node.

The coarse loop crawled through its clear level
-----------------------------------------------

- Symptom: after the 500 uA burst the output took about 3 us at tt to come back within 10 mV.
- Cause: near its clear level the coarse sink ran in weak inversion, so the loop around it was
  slow just where it had to unwind.
- Fix: a 60 uA pedestal at rep_in in the high mode keeps the coarse sink above 80 uA, and the
  clear level was raised to match.

The coarse integrator started from zero at ss_cold
--------------------------------------------------

- Symptom: at ss_cold the flag cleared 0.6 us after it set.
- Cause: the NMOS switch that holds the coarse integrator at its start level could not pass the
  0.9 V start level there, so the coarse path started near zero and fell below its clear level.
- Fix: a PMOS beside the hold switch, and the set level raised from 60 to 70 uA of fine drive.

Two integrators on one error drifted apart
------------------------------------------

- Symptom: in the high mode the split between the fine and the coarse sink wandered, and the
  clear threshold, which watches the coarse sink alone, no longer meant a light level.
- Cause: two integrators driven by one error have no defined split in steady state.
- Fix: in the high mode the fine integrator is tied through 12 kohm to the level of a 22 uA fine
  sink, the fine drive at 10 uA of light, so the loop hardly moves when the flag clears.

High-mode offset at 500 uA
--------------------------

- Symptom: 11 to 12 mV of output offset at 500 uA at ss_hot (limit 10 mV).
- Cause: the minimum-size switch that pins the fine integrator barely conducted near 1 V, so
  the fine integrator ran off to 1.16 V, and the coarse integrator at 1.37 V pushed its mirror
  into triode.
- Fix: wider pin switches, a coarse sink of 36 um with 350 ohm of degeneration and a cascoded
  coarse mirror. The offset there is now 2.6 mV (schematic, range bench while designing).

Operating points of a latch
---------------------------

- Symptom: the range bench's operating point at 500 uA had the flag at 1.56 V, between the
  rails, and the overload bench found the low mode at the ss corners (46 errors, tia_in at 2.3 V).
- Cause: the latch and the loop around it allow operating points that the circuit never reaches
  from power-up, and gmin stepping can land on them.
- Fix: the range bench steers the latch with a nodeset, checks the flag against the rails and
  against a transient from power-down, and prints nothing when they disagree. The overload bench
  holds the latch with .ic for its operating point only and checks that the flag stays set
  through the record. The high-mode stability deck writes its records only if the flag is at vdd.

The line lost its m-derived ends
--------------------------------

- Symptom: synthesized again against the extracted pair with its gain step, the line came back
  with bridges of 11 and 3 fF across its end coils (m of 0.98 and 0.99), plain coils in effect.
- Cause: the synthesis's cost rewarded bandwidth alone, and at tt a bridge costs a little of it.
- Fix: the cost now charges any end section whose m against the line's bandwidth lies outside
  0.6 to 0.9. The line has m of 0.82 and 0.87 again (bridges of 115 and 89 fF). Against the
  plain-ended line the worst bandwidth fell from 1112 to 993 MHz at ss_hot and the PRBS7 eye at
  tt from 97.7 to 94.9 % (single ac and prbs7 runs on the extracted pair), both far inside their
  rows.

Range bench's operating point off the settled state
---------------------------------------------------

- Symptom: with the extracted pair the range bench printed no figure at tt, ss_hot, ff_cold
  and ss_hot_poly_low at 500 uA and at ss_hot and ss_hot_poly_low at 100 uA, and gave a low
  cutoff of 10978 kHz at ss_cold at 500 uA with the mode and offset agreeing.
- Cause: the nodesets on the latch were lost in gmin stepping. The operating point settled
  with the flag between the rails (1.42 V at tt), the fine pin switch half open and the fine
  integrator at 1.14 V instead of its 0.81 V pin level, a state that the transient never
  reaches.
- Fix: the bench holds q through 1 kohm for the operating point and the ac run and takes
  its figures only if the hold carries under 10 nA, so the held state is a solution of the
  receiver itself. The hold carries about 4 pA, and the operating point's integrator levels
  match the transient's within 0.1 mV at tt, ss_cold and ff_cold at 500 uA.

Slow unwind of the coarse integrator after a burst
--------------------------------------------------

- Symptom: after 5 us of 500 uA the output needed 2.33 us at ss_cold and 2.07 us at ss_hot
  to come back within 10 mV.
- Cause: the driver clips the error near -0.1 V at ss_cold, so the degenerated coarse
  amplifier unwound its integrator at about 0.35 V/us for 0.85 us. The approach to the clear
  threshold then ran where the coarse sink's transconductance is lowest.
- Fix: an unwind pair pulls 5 uA more out of the coarse integrator in the high mode while
  the output stays below about -50 mV, and the high-mode pedestal moves up to 112.5 uA with
  the clear threshold and the start level. Recovery was 1.12 us at ss_cold in a single burst run
  while designing, and is 1.06 us in the runs of ad98987 (extracted pair).

Unwind detector dead at ss_cold
-------------------------------

- Symptom: the first unwind detector did nothing at ss_cold although its node fell to 0.81 V.
- Cause: the node cannot fall below the pair's source, and a plain pfet_01v8 at L 0.25 passes
  0.07 uA at 0.9 V of VSG at ss_cold (3.5 uA at tt).
- Fix: an lvt PMOS at L 0.35 against a 5 uA sink, about 15 uA at 0.9 V at ss_cold.

The coarse sink's footer loaded tia_in
--------------------------------------

- Symptom: with the coarse range merged, the receiver's bandwidth at ss_hot read 993 MHz on
  the extracted pair, against 1482 MHz with the coarse sink's branch disconnected (single ac
  runs), and the model read 1640 MHz there, 65 % off.
- Cause: in the low mode the coarse integrator waits at its start level, so the sink's channel
  is on while its footer below it is open. The drain then carried the source node's
  capacitance and the 30 um footer's drain onto tia_in through only 250 ohm. At ss_hot the
  response runs within a few tenths of a dB of -3 dB from 1 to 1.6 GHz, so that capacitance
  moved the crossing by 500 MHz.
- Fix: the switch moves to the drain side and shrinks to 10 um (27 mV at 610 uA). tia_in now
  sees only its small junction, the sinks' port capacitance falls from 54 to about 30 fF, and
  the bandwidth at ss_hot reads 1524 MHz. A 20 um switch read 1057 MHz, which shows how close
  to the shelf ss_hot still sits; the worst offset in the high mode went from 3.5 to 5.7 mV
  (ss_hot, 500 uA) with the smaller switch.
- Tried and dropped: a line synthesized for the worst of tt, ss_hot and ff_cold with the sinks
  in place gave 1049 to 1093 MHz at ss_hot. The pair bench that the synthesis reads runs the
  driver from an ideal 100 uA, which makes ss_hot look about 0.5 dB better at 1 GHz than the
  receiver is.

Unwind detector leaked in power-down
------------------------------------

- Symptom: power-down current at ff_hot rose from 0.005 to 0.387 uA with the unwind pair.
- Cause: the detector's output was clamped to vss in power-down, which put vdd across the lvt
  PMOS above it. An off lvt PMOS leaks far more than the regular one at ff_hot.
- Fix: the output is pulled to vdd instead. The switch it closes is in series with one gated
  by high, which is low in power-down. The receiver draws 0.0053 uA there again.

The model's supply path missed the bias block
---------------------------------------------

- Symptom: the first cut of the model's supply rejection read 58.8 dB at 1 MHz and 48.6 dB at
  10 MHz at tt, against 46.9 and 38.3 dB from the psrr bench. At 100 and 400 MHz the two
  agreed within 1 dB (model bench and psrr bench at tt on the work tree of 2476b34 with the
  model's first supply decks).
- Cause: that cut took vdd into the receiver only through the photodiode supply and the pair.
  A scratch deck at tt that gave each block its own vdd showed the bias block's path alone at
  46 dB at 1 MHz and 40 dB at 10 MHz, with the pair's at 70 and 50 dB. The bias block's
  output mirrors move ib_loop with vdd, so the pedestal pulls a rippling current out of
  rep_in (1.7 uA per volt at 1 MHz, six times what reaches tia_in), and nothing in the main
  copy matches it.
- Fix: a further deck of the model bench runs the bias block and the offset loop from their
  own vdd, with the loop opened at AC, and records the currents driven into tia_in and
  rep_in. The model adds them at the gates and reads 45.2 and 37.8 dB at tt (model bench at
  tt on the work tree of 9a81050).

The offset loop's transconductance had a second pole
----------------------------------------------------

- Symptom: a one-pole fit of the offset loop's transconductance K missed its data by 10.4 %
  at tt and 12.0 % at ss_hot, and the model's offset-loop margin read 90.2 deg against
  86.9 deg on the extracted pair (stability bench, runs of ad98987).
- Cause: K has a second pole near 8 MHz (8.75 MHz at tt), which already turns its phase by
  6.5 deg at 1 MHz, the top of the fit band. A one-pole form could not hold that phase, and
  the model's loop lacked the same phase at its crossing.
- Fix: K carries the second pole (f_second_pole_hz). The fit now misses by 0.22 to 0.28 %
  over the six corners and the model's margin at tt is 87.0 deg. These figures and the
  one-pole ones above are the loop deck's data of the model bench on the work tree of
  458577f (extracted pair, other blocks schematic), fitted with and without the second
  pole, with the margins taken from the model's loop gain.

The gain-step switch's node bent the pair's fits
------------------------------------------------

- Symptom: G + sC fits of the pair missed by 9.1 % at tt and 11.3 % at ss_hot on the load,
  7.6 and 8.1 % on Cf, 7.7 and 8.1 % on the feedback pin and 2.7 and 3.7 % on the gate
  (model bench on the work tree of 2d9651c, extracted pair). The model's bandwidth was 6.2 %
  above the transistors' at ss_hot.
- Cause: the open gain-step switch's node sits behind the 600 ohm step resistor from
  tia_out. The gain node sees about 36 fF there through 600 ohm (22 ps at tt), and the
  feedback path picks up the switch's 5.4 fF from that node to tia_fb with the same time
  constant. Seen from the pin the branch has the opposite sign, because the pin's share is
  its own admittance less the feedback transfer.
- Fix: the feedback network and the load each carry a capacitance behind a series
  resistance (c_f_branch_f with tau_f_s, c_out_branch_f with tau_out_s). Each input node is
  fitted whole, gate and pin together, where the gate's own series resistance and the pin's
  negative branch nearly cancel. Over the six corners (model bench on the work tree of
  458577f) the feedback fit misses by less than 0.01 %, the load by 0.34 to 0.92 %, the
  input node by 0.67 to 1.82 % and the replica's by 0.25 to 0.65 %. The model's bandwidth
  at ss_hot is now 0.9 % from the transistors'.

The driver's Miller capacitance falls with its pre-stage gain
-------------------------------------------------------------

- Symptom: a G + sC fit of the driver's input missed by 24 % at tt and 27.5 % at ss_hot
  (model bench on the work tree of 2d9651c, schematic driver).
- Cause: the pre-stage's Miller capacitance follows the pre-stage's gain, which rolls off
  near the driver's first pole (4.8 GHz at tt). From the input it looks like 16 fF behind
  26 ps at tt, so the conductance rises as f squared and the capacitance falls by 28 % at
  10 GHz.
- Fix: the driver's input carries a capacitance behind a series resistance (c_in_branch_f
  with tau_in_s). The fit misses by 0.10 to 0.21 % over the six corners (work tree of
  458577f).

The high-mode pedestal hangs from rep_in through its resistor
-------------------------------------------------------------

- Symptom: a G + sC fit of the pedestal's port missed by 50 % at tt and 62 % at ss_hot
  (model bench on the work tree of 2d9651c, schematic offset loop).
- Cause: the 45 drains of the high-mode pedestal sit behind XRPEDH, so rep_in sees about
  68 fF through some 330 ohm at tt (23 ps), whose loss rises as f squared.
- Fix: the pedestal carries a capacitance behind a series resistance (c_pedestal_branch_f
  with tau_pedestal_s). The fit misses by 0.58 to 1.67 % over the six corners (work tree of
  458577f).

Sink and reverse capacitance judged where they act
--------------------------------------------------

- Symptom: the sink's G + sC fit missed by 17.2 % at tt and 17.1 % at ss_hot, and the
  pair's reverse capacitance c_io by 8.4 and 7.4 % (model bench on the work tree of
  2d9651c).
- Cause: from 100 to about 200 MHz the current sunk at tia_in still carries the offset
  loop's own response, which the model holds in K and no port form can follow. c_io misses
  at 10 MHz, where y12 carries a few nS of conductance beside its 2 fF.
- Fix: the sink's error is taken as a share of what tia_in holds on the TIA's side (gate,
  pin and feedback network), which leaves out the TIA's loop and so overstates the share.
  c_io's error is taken as a share of the closed reverse admittance y12 - Y_f, since the
  model never uses y12 without Rf. Over the six corners (work tree of 458577f) the shares
  are 0.40 to 2.22 % for the sink and 0.15 to 0.61 % for c_io, while their own point errors
  stay at 7.8 to 34 % and 7.4 to 12.3 %.

Noise spectra that are not white plus 1/f
-----------------------------------------

- Symptom: white + 1/f fits missed the simulated densities by 20 to 40 % for the pair, 36 to
  45 % for the driver, 55 to 66 % for the sink and 65 to 70 % for the pedestal over the six
  corners (model bench on the work tree of 2d9651c).
- Cause: the sink and pedestal currents carry the offset loop's integrator noise, which
  the loop's own poles shape into a shoulder from about 100 kHz to 5 MHz. The pair's
  flicker part falls faster than 1/f above a few MHz, and the driver's as about f^-1.2.
- Fix: the model carries each simulated density as a table (the pair's less its Rf's
  4kT/Rf), read in log-log between its points, as 1/f below the table and flat above it
  (the decks stop at 1 GHz). Each inner point lies within 0.18 to 0.75 % of its
  neighbours' line. The model's noise at ss_hot is 178.2 nA (179.2 nA before) against
  177.2 nA from the noise bench, and 171.2 nA at tt against 170.6 nA (model bench and noise
  bench on the work tree of 458577f, extracted pair).

The high mode's loop and ports broke the model's fits
-----------------------------------------------------

- Symptom: once the high mode's decks ran under the fit checks (model bench, six corners, on
  the work tree of 2d9651c merged with the model's second phase), the bench stopped at
  ss_hot because the loop's K at 500 uA showed no two real poles, then, with a zero added
  to K, at every corner: K missed by up to 7.9 % (ss_cold, 100 uA), the sink by 5.3 to
  6.8 %, the pedestal by 5.2 % (ff_hot), the pair's input node by 12.6 % (tt) and the
  high-mode feedback came out with Cf of -2.2 fF (ff_hot) and -12.6 fF (ss_hot_poly_low).
- Cause: in the high mode the loop's K rises above a pure integrator near 1 MHz by several
  per cent at little phase, which a zero or a third pole cannot follow. The closed gain-step
  switch hangs its channel from the feedback pin behind its on-resistance, so the input
  node is not plain G + sC. The sink's and pedestal's branches were judged against their
  own admittances, which at 100 MHz still carry the loop's response, so the branch was
  refused. At ss_hot and 500 uA the coarse sink is in triode (VDS 0.14 V against VDSAT
  0.33 V) and K falls to 6 mS from 218 mS at 100 uA.
- Fix: K is an integrator with a second pole and a zero, beside a fast path
  k_f / (1 + s / w_f), found from several starts. The integrator and fast path alone fitted
  ss_hot at 500 uA within 4.85 %, and within 5.77 % once the CML tail fell to 4 mA, which
  the zero brings to 0.91 %. Fitted all at once, the zero and the fast path then cancelled
  inside the band at ff_hot and 500 uA and left K rising above it, so the model read a
  high-mode bandwidth of 203 MHz there against about 1980 MHz at 100 uA. The fit now takes
  the forms in turn (integrator and second pole, then the fast path, then the zero) and
  keeps the first that fits within 0.5 %. Every loop fit then lies within 0.41 %, and
  within 0.91 % at ss_hot and 500 uA. The pair's input node takes a branch, shared by the
  replica. The sink and the pedestal are fitted and judged as shares of their nodes (tia_in
  and rep_in), and every branch fit holds G and C at zero or more, so the feedback keeps a
  positive Cf and the step's channel goes into the branch. The sink then fits within 0.51
  to 1.54 % of its node and the pedestal within 0.13 %, and the six corners meet every
  model row (model bench, six corners, in the runs of a8618df, extracted pair). The triode
  sink is a matter of the offset loop's design and is written down in the overview.

Driver power cut moved the ss_hot bandwidth onto its shelf
----------------------------------------------------------

- Symptom: with the pre-stage cut to three fingers a side, its loads lengthened from 3.69 to
  6.15 um (about 615 ohm) and the CML tail cut from 6 to 4 mA, the supply current at tt fell
  from 15.0 to 12.4 mA, but the bandwidth at ss_hot read 905 MHz against 1524 MHz, and the
  model bench read 1097 MHz there, 21.2 % off against the 10 % of the agreement row (single ac
  and model runs on the work tree of 2476b34 with that driver, extracted pair).
- Cause: at ss_hot the response runs within a few tenths of a dB of -3 dB from 1 to 1.5 GHz.
  The longer load lowered the pre-stage pole, which the load and the CML gate capacitance set,
  so the response there fell from -2.98 to -3.34 dB at its lowest and the crossing moved to the
  start of the shelf, about 0.6 GHz lower. The model crossed the shelf at another point.
- Fix: the pre-stage keeps four fingers and 400 ohm, and only the CML tail falls to 4 mA
  (mirror 40 x 100 uA). In single runs on the work tree of bd70f71 the shelf sits at -2.96 dB
  at its lowest, the bandwidth at ss_hot reads 1531 MHz, the model is 6.0 % off there, and the
  supply power at tt is 23.3 mW.
- Tried and dropped: scratch copies of the ac bench's decks at tt, ss_hot and ss_hot_poly_low,
  with the driver swapped and run as signoff runs them, swept the pre-stage width, its load,
  the CML width and the tail on the work tree of 2476b34. Every change that raised the gain at
  ss_hot_poly_low lowered the shelf at ss_hot, at about 7 dB of gain for each dB of shelf. A
  cascode on each pre-stage device gave no gain, because it took VDS and so current from the
  pre-stage. Triode pfet_01v8 loads at L 0.15, which follow the process rather than the poly,
  gave 64.7 dBohm at ss_hot_poly_low at 12.8 mA with the shelf at -2.86 dB, but such a load
  cannot be drawn at half its length for the planted fault of the pre-stage loads, and at
  L 0.3 their drain capacitance gave the shelf back.

The supply path's replica gate lost the pedestal's branch
---------------------------------------------------------

- Symptom: after the pedestal took a branch in its fit, the model's supply rejection at
  100 MHz read 25.6 dB at tt on the work tree of 3231693 and 26.8 dB with the lower CML
  tail (model bench at tt), against 28.0 dB before that fit, when the psrr bench read
  27.8 dB.
- Cause: model/modes.py built the replica's gate from the pedestal's G and C alone, so the
  68 fF behind 23 ps that the fit had moved into the branch fell out of rep_in, and the two
  inputs no longer matched at 100 MHz.
- Fix: the replica's gate takes the pedestal's whole admittance from the receiver model,
  with a test that holds the branch there. The same record then reads 29.3 dB at 100 MHz.

The model's tests could not catch a factor of 2
-----------------------------------------------

- Symptom: every model test still passed on copies of the model with Cf doubled in the fit,
  the driver's input capacitance tripled, the replica capacitance's sign swapped, a noise
  source doubled, or the 4kT/Rf subtraction's sign flipped.
- Cause: ``pytest.approx`` keeps an absolute tolerance of 1e-12 beside its relative one,
  which is larger than any capacitance in farads or noise density in A^2/Hz, and the noise
  sources and fits had no known-answer tests.
- Fix: every comparison of a small quantity takes an absolute tolerance of zero, each noise
  source and each fit has a known-answer test, and ``tests/test_mutations.py`` applies those
  bugs and five more to copies of the model and requires the tests to fail on each.

The noise split printed zeros for groups it could not see
---------------------------------------------------------

- Symptom: the noise bench's split printed ``in_rf_main_na = 0``, ``in_amp_main_na = 0``
  and the like at every corner once the pair was extracted.
- Cause: the extracted pair numbers its devices, so no device matched those groups, and an
  empty group summed to zero like a quiet one.
- Fix: a group with no device prints no figure and a line that says why. The pair's noise
  is its own group (150 nA at ss_hot in the runs of 84f4f11).

Flag between the rails in the rssi and supply-loop benches
----------------------------------------------------------

- Symptom: the rssi bench's operating point had the range flag at 1.48 V at 500 uA and at
  0.87 V at 100 uA at ss_hot. The stability bench probed the photodiode supply loop with the
  flag at 0.86 V at 100 uA at tt and at 1.48 V at 500 uA at ss_hot, and the rssi compliance
  deck swept with the flag between 1.43 and 1.80 V at tt and 500 uA. None of them looked at
  the flag (single-bench runs on the tree of 1493d87, extracted pair, schematic supply).
- Cause: the same states as in the range bench. Above the set level the latch and the loop
  around it allow operating points with the flag half-set, and these decks neither held nor
  checked it.
- Fix: each deck holds q through 1 kohm in the mode expected at its current and prints its
  figures, or writes its loop records and curve, only if the hold carries under 10 nA, the
  flag sits at that mode's rail, pdbias lies between vdd - 0.45 V and vdd and the photodiode
  is reverse-biased. The rssi bench keeps the hold through its transient and checks its
  current over the record. The held states left every rssi figure unchanged at tt, ss_hot
  and ff_hot and moved the supply loop's smallest margin by 0.001 deg (57.925 deg at tt and
  62.103 deg at ss_hot, single-bench runs on the tree of 3566f06).

Input clamps released before the TIA ran
----------------------------------------

- Symptom: with 500 uA of DC light and the photodiode's junction in the deck, tia_in jumped
  from 0.42 V to 2.10 V within 10 ns of the release of pd at tt, and the photodiode was
  forward-biased by 0.61 V (scratch wake-up deck, tree of 1493d87, extracted pair).
- Cause: the clamps opened with en while the cascode gate was still charging through 22 kohm
  into 1.9 pF (about 40 ns). The stack carried nothing, the headers pulled the gain node to
  vdd, and both the light and Rf charged the input.
- Fix: the headers and the four clamps share one gate, head_b, which falls only once cas_g
  has turned on a series nfet. A delayed release of the clamps alone did not do: with the
  headers on and the stack off, Rf fed 0.6 mA from the gain node into the 1 um input clamp
  and tia_in still reached 1.68 V (scratch deck at tt, schematic pair, tree of 1493d87 with
  the guard).

The TIA saturated with light beyond the fine sink
-------------------------------------------------

- Symptom: in the low mode, before the range flag set, tia_in sat at 1.17 V at tt with 500 uA
  and near 2.1 V with 1 mA (scratch deck, schematic pair).
- Cause: the sinks take the DC only once the loop has acquired, so the photocurrent ran
  through Rf. With the gain node at its floor near 0.2 V, tia_in stood at the floor plus I Rf.
- Fix: a diode-connected lvt device across Rf in each copy (the replica's is a dummy for
  matching). At 1 mA, tia_in stays at or below 1.14 V at ss_hot_poly_low, the worst corner
  (acquisition bench on the work tree of dd12fd6, extracted pair). On the schematic pair a
  4 um device held tia_in at 1.18 V at tt in the low mode, and 16 um at 1.16 V at
  ss_hot_poly_low. Beyond that the gain
  does little, because the gain node's floor rises and the body effect grows with the
  current.

The input clamp could not carry 1 mA
------------------------------------

- Symptom: in power-down with 1 mA, tia_in reached 2.12 V at tt and 2.34 V at ss_cold
  (scratch wake-up deck, schematic pair, while designing on the tree of 1493d87).
- Cause: the 1 um input clamp carries about 0.5 mA at tt.
- Fix: a 4 um clamp in both copies, which holds tia_in at 0.20 V with 1 mA at ss_cold (same
  deck).

pdbias fell when the hold let go
--------------------------------

- Symptom: at ss_cold with 1 mA, pdbias fell from 1.41 V to 0.53 V within 100 ns of the
  release, while `in` stood at 1.07 V, so the photodiode was forward-biased by 0.54 V
  (scratch deck, schematic pair and the 60 um hold of the fix below still released by en).
- Cause: the hold opened with en, before the supply's bias and error amplifier ran, and the
  light discharged the 101 pF filter at 10 mV/ns.
- Fix: the hold's gate is pulled up through a pfet on pbias, so it lets go only once the
  supply's bias is up. The hold is 60 um of hvt pfet, which carries 1 mA with 0.08 V of drop
  at ss_cold in power-down. The smallest pdbias - in is now 0.31 V (1 mA at
  ss_hot_poly_low, same runs). The planted fault hold_released_early ties that pfet's gate
  to vss.

The guard's wiring added feedback capacitance
---------------------------------------------

- Symptom: with the guards drawn, the bandwidth at ss_hot read 797 MHz (1531 MHz before) and
  pair_zin_spread 16.95 % at ss_hot, past its 15 % (single-bench runs on the work tree of
  76187ea before the fix, extracted pair).
- Cause: the guard's drain and source strips run side by side, and its source bar and met4
  drop sit near the feedback bar, so the extraction put 5.3 fF between tia_fb and tia_out
  against 1.05 fF before. That capacitance adds to Cf. The response at ss_hot runs at about
  -2.9 dB from 1 to 1.5 GHz, so 0.4 dB of extra droop moved the crossing far down.
- Fix: Cf shrinks from a 3 um to a 2.2 um MIM in both copies, which brings the feedback
  capacitance back. The |Zt| curves at tt, ss_hot and ff_cold are within 0.1 dB of those
  before the guard. The bandwidth at ss_hot still reads 1003 MHz, because the curve there
  now touches -3.01 dB near 1 GHz. Turning the guard round, with its outer strips on the
  input, was worse (14.1 % against 13.4 % of spread at ss_hot with the 2.6 um Cf).

Acquisition with strong light took up to 7 us
---------------------------------------------

- Symptom: with 500 uA of DC light present at release, the output came within 10 mV 5.0 us
  after release at tt, 6.9 us at ss_hot and 7.1 us at ss_cold, and the flag set 3.7 us after
  release at tt (scratch deck of a wake-up with the photodiode's junction modelled, single
  runs on the work tree of 1493d87, extracted pair).
- Cause: three steps ran one after the other. XMB1's 5 uA alone pulled vbp down through the
  gates of every L = 6 mirror (about 1.5 us), and the fine amplifier's folding nodes then
  charged from zero. The fine integrator slewed from 0 V at 0.77 V/us to the set threshold.
  After the set the degenerated coarse amplifier moved its integrator at about 0.3 V/us.
- Fix: a detector of vbp's level drives a pull-down on vbp until the mirrors carry half their
  current, and the fine integrator is held at the pin level until the amplifiers are up. The
  unwind pair's other side pushes 5 uA into the active integrator while the output stays
  above about 30 mV. In the same scratch deck on the work tree of e935f95 the output comes
  within 10 mV 1.04 to 1.76 us after release over tt, ss_hot, ss_cold, ff_hot, ff_cold and
  ss_hot_poly_low, and the wake-up row at 10 uA reads 0.37 to 1.09 us (wakeup bench at each
  corner). The supply power at tt reads 23.4 mW (power bench).

The slew assist held the output off at ff_hot
---------------------------------------------

- Symptom: with the first slew assist, whose lvt switch was gated by the assist's node
  itself, the output settled at -23 mV with 500 uA at ff_hot (scratch acquisition deck,
  single run while designing, extracted pair).
- Cause: the node idles about 85 mV under vdd, and there the lvt switch passed a fraction of
  a microamp into the coarse integrator, more than the degenerated coarse amplifier can take
  out for a few millivolts of error.
- Fix: an lvt PMOS against 5 uA turns the node into logic, as in the unwind, and a plain
  PMOS switch is driven from it. The same deck then reads 1.0 mV at ff_hot.

The flag stayed set after a burst at ss_cold
--------------------------------------------

- Symptom: over 30 mismatch samples at ss_cold, samples 6, 24 and 28 changed mode once, and
  sample 27 recovered in 3.05 us (burst bench, single run on the work tree of 1493d87,
  extracted pair). The flag stayed set at 10 uA, with its clear comparator resting between
  the rails.
- Cause: every threshold and pedestal was a copy of ib_loop, which runs at 0.67 of its
  typical value at ss_cold, while the light is absolute. On a slow ramp the flag cleared below
  22.3 uA there, 12 uA above the burst's 10 uA (ramp bench at ss_cold on the work tree of
  1493d87). The high mode's dark correction is about four times the low mode's: sample 24
  needed 4.5 uA more fine drive than the nominal at 10 uA in the low mode. The loop added its
  own mismatch: the clear comparator was a one-finger copy of the coarse sink, and the
  degenerated coarse amplifier turned the current mismatch of its tails, folding sources and
  mirror into 3.2 mV sigma of output offset in the high mode at 500 uA (the same run).
- Fix: each threshold now has an ib_loop part that cancels the pedestals and a part from a VGS
  over a poly resistor for the light, which moves 0.91 to 1.12 of its typical value where
  ib_loop moves 0.67 to 1.46 (scratch deck of the reference, single runs while designing). The
  clear copy has three fingers, and the coarse amplifier's current sources are drawn at four
  times their area (1.9 mV sigma in the same record on the work tree of e935f95). On the ramp
  bench on the work tree of e935f95 the flag sets at 61.3 to 84.0 uA and clears at 39.4 to
  56.5 uA over the six corners, with 21.9 to 29.8 uA of hysteresis (19.8 to 27.0 uA on
  1493d87, at ss_cold, tt and ff_hot). The burst rows over 30 samples now run at tt and
  ss_cold.
- Tried and dropped: thresholds from ib_loop alone, raised together. Sample 24 needed a clear
  threshold of 175 uA of coarse drive against 157 uA, and keeping 17 uA of hysteresis at
  ss_cold would then have put the set threshold above 100 uA of light at ff_hot.

The unwind did not trip at ss_cold
----------------------------------

- Symptom: with the thresholds fixed, samples 3 and 6 at ss_cold recovered from the burst in
  2.4 and 2.6 us, with the coarse integrator falling at the coarse amplifier's own rate (burst
  bench over 30 samples, single run while designing, extracted pair).
- Cause: the driver clips near -60 mV in those samples, and the unwind pair, sized to take
  80 % of its tail at about 50 mV at tt, needed about that much at ss_cold. Its node stopped
  near 1.05 V and the switch hardly opened.
- Fix: the pair is twice as wide and works against 7 uA rather than 8 uA, so it trips well
  inside the driver's clip at ss_cold. The burst bench over 30 samples then reads 0.56 to
  0.91 us at ss_cold and 0.30 to 0.46 us at tt, with two mode changes in every sample (work
  tree of e935f95).

The high mode rang on the line
------------------------------

- Symptom: with the range flag held set, the receiver's response peaked by 7.5 dB near
  1.2 GHz at tt and 500 uA (ac_high bench at tt, extracted pair, work tree of db65239), and
  PRBS7 of 100 uA pp about 150 uA left a 78.9 % eye at tt (eye_high bench, same tree).
- Cause: the gain step sits across Rf, so it cut the TIA's input impedance
  (Rf + RL)/(1 + A) to about 90 ohm, against the line's 234 ohm middle section. The
  photodiode end of the line is open, so the mismatch at the TIA end rang.
- Fix: in the high mode A falls with Rf. A sink takes about 1 to 1.5 mA from each cascode
  node, and a 64 ohm resistor degenerates each input device, shorted in the low mode. Z_in
  at 50 MHz is 235 to 315 ohm over the corners, and tia_in sits within 0.05 V of its
  low-mode level, because the input devices run at 1.05 to 1.9 mA (schematic, scratch
  operating-point deck at 500 uA on the work tree of 230c7a1). The peaking is at most 0.82 dB
  (ff_cold) and the bandwidth at least 790 MHz on the extracted pair (ac_high at every
  corner, runs of 230c7a1).
- Tried and dropped, all on the schematic while designing:

  - Degeneration alone (about 60 ohm) flattened the response, but raised tia_in by about
    0.15 V. The driver's pre-stage, which biases itself from the TIA outputs, lost its tail
    headroom and the step came out at 20 dB. With the pre-stage's common source lifted by a
    switched 64 ohm, the pre-stage current matched the low mode's, but the gain-step switch
    lost its overdrive at ss_cold with tia_fb near 0.95 V (the step fell to 8.9 dB there),
    the overload bench's tia_in reached 1.18 V at ss_cold, and at the flag's set with 1 mA
    of light the degenerated input devices at full current took tia_in to 1.47 V.
  - A transmission gate for the gain step: with both ends near 1.0 V at ss_cold and 1.71 V
    neither device conducted well, and the TIA's Zt stayed at 852 ohm.
  - Resistors across the line's coils in the high mode (ideal, for the experiment): at best
    3.0 dB of peaking, with 150 ohm across the coil at the TIA end.
  - A capacitor on each gain node in the high mode (ideal): 4 pF left 3.0 dB of peaking and
    868 MHz.
  - A series resistor at the TIA input (ideal): 180 ohm left 0.36 dB of peaking, but the
    switch that shorts it in the low mode would sit at tia_in's 0.8 V, where an NMOS of
    10 ohm needs about 100 um of width and some 150 fF at the input.
  - The gain step in the driver's pre-stage: 1 mA pp through the 2 kohm Rf needs 2 V pp at
    the gain node, so the TIA itself must step.

The sink's first cut ran in triode
----------------------------------

- Symptom: the first sink, one-micron fingers at about 70 uA each, carried 0.75 to 1.2 mA
  over the corners instead of about 1.5 mA (schematic, scratch operating-point deck).
- Cause: at that density the reference's VGS was 1.06 V and the sinks' VDSAT was larger than
  the cascode node's 0.31 to 0.40 V.
- Fix: 24 fingers of 5 um at L 0.5 with a 5 um reference, VDSAT 0.12 to 0.22 V under a
  cascode node of 0.41 to 0.51 V (with the lift of the cascode gate).

The degeneration at the flag's set
----------------------------------

- Symptom: with 1 mA of light present from power-down, tia_in reached 1.47 V at ss_cold when
  the flag set (acquisition bench on the schematic, with the sink and the lift in place and
  the shorts switched with the flag).
- Cause: when the flag sets, light the sinks have not yet taken flows through the guards
  and the input devices, which then carry their full current. Degenerated at once, they
  needed a VGS plus 0.25 V.
- Fix: the shorts open slowly, driven by a 0.5 uA copy of the sink reference. Opened within
  about 1 us, tia_in still reached 1.19 V at ss_hot; opened within 1.6 to 2.6 us, it reaches
  1.14 V at ss_hot and 1.15 V at ss_cold and ss_hot_poly_low (same bench, schematic). The
  wider shorts of the final design carry twice the gate and open within 3.3 to 5.4 us
  (schematic, acquisition bench at 500 uA), which costs settling time after a wake-up in
  strong light (up to 6.1 us at ss_hot against 2.2 us before).

The eye bench's time step hid the ringing
-----------------------------------------

- Symptom: the high-mode eye at tt and 150 uA read 84.3 % with a 20 ps largest step, 81.5 %
  with 10 ps, and 78.9 % with 5 ps and with 2.5 ps (eye_high deck, extracted pair, work
  tree of db65239, before the fix).
- Cause: larger steps smoothed the line's ringing near 1.2 GHz.
- Fix: the eye_high bench steps at most 5 ps. On the fixed design 5 and 10 ps agree within
  0.04 points, and reading the second period rather than the third moves the eye by
  0.02 points (ss_hot, 150 uA, schematic).

The sinks' current crossed single vias
--------------------------------------

- Symptom: the wiring report (``make wiring`` on the work tree of b4fbef7, drawn pair) read
  2.04 mA through one via2 and one via3 at each end of the cascode-node riser, 425 % of the
  kit's 0.48 mA a cut, and failed.
- Cause: the met4 riser from the cascode-node bus down to each sink's drain bar was 0.6 um
  wide and landed on 0.5 um tall bars, so each landing held one cut. The report counts half
  of the copy's largest load current (8.16 mA for the pair over the five corners) in the sink.
- Fix: the drain bar is 1.0 um tall and both landings are 1.3 um wide, so the sink's end holds
  6 cuts and the bus end 9. The report then reads 0.34 mA a cut at the sink's end (71 % of the
  limit) on the work tree of 32dcfc8, from the tia_pair bench logs of the run on b4fbef7.

The model counted the coarse sink's port twice in the high mode
---------------------------------------------------------------

- Symptom: set against the high-mode ac bench, the model's |Zt| at ss_hot and 500 uA was
  1.2 dB low at 50 MHz and 1.38 dB low at 1.1 MHz. Elsewhere the largest difference from
  1 MHz to 1.5 GHz was 0.23 to 0.62 dB (model bench on the schematic pair at every corner, work
  tree of c603a3e).
- Cause: the loop deck gives the sunk current per volt across the outputs (k) and per volt at
  tia_in (y_sink), and the sunk current is K v_d + Y_sink v_in. K was fitted to k whole. With
  the coarse sink in triode at 500 uA its port holds 0.41 mS at ss_hot, which puts a floor of
  0.22 mS under k (0.41 mS over the 1.82 of v_d / v_in). The fit took that floor as a fast
  path with its pole at the top of its range, so the model's loop sank it again at every
  frequency, beside the same conductance at tia_in.
- Fix: the port is fitted above 100 MHz first, and K is fitted to k less the port's share,
  Y_sink k / y_sink. The loop's own share of y_sink, K y_sink / k, then comes out of the port's
  data and both are fitted once more. The largest difference is now 0.19 to 0.37 dB at 100 and
  500 uA over the six corners, the worst at ss_hot (model bench on the schematic pair, work tree
  of 52780b2). The landed model rows moved by under 0.05 in their own units.

The model missed the degenerated pair's transconductance
--------------------------------------------------------

- Symptom: the model bench refused the record of the drawn pair at tt: the high-mode fit of
  y21 missed its data by 13.5 % against the 5 % limit (runs of d077f54, extracted pair). On
  the schematic it had passed at 4.6 to 4.7 % at ss_hot and ss_cold.
- Cause: the source node of the degenerated input devices carries about 0.15 pF of wiring
  and junctions on the drawn pair, which bypasses the 64 ohm above a few GHz. y21 then has a
  lead, gm (1 + s / w_z) / (1 + s / w_p), which a single pole cannot follow.
- Fix: the pair's fit takes the lead where the plain form misses by more than 2 % and the lead
  at least halves the misfit. At tt the high-mode fit then misses by 1.1 % with its zero at
  5.1 GHz and pole at 11.9 GHz, and the low mode keeps the plain form (1.5 %), single model
  run at tt on the work tree of d077f54 with the fit changed.

The degeneration's short cost the low mode
------------------------------------------

- Symptom: with a 3 ohm short (40 fingers of 6 um) the low mode's |Zt| at ss_hot lay 0.73 dB
  lower at 1 GHz than before (-3.30 against -2.57 dB on the schematic, ac bench), and 0.61 dB
  lower at tt. On the extracted pair the bandwidth at ss_hot read 749 MHz (ac bench at every
  corner on the work tree of be86062).
- Cause: the short degenerates the input devices in the low mode too. At 3 mA and 31 mS, 3 ohm
  takes about 9 % off A, which lowers the TIA's bandwidth and raises the Z_in that the line
  was synthesized against.
- Fix: 12 um fingers (1.5 ohm) and loads of 4.3 um, which give A back. The schematic then
  reads -2.82 dB at 1 GHz at ss_hot and -0.49 dB at tt (-2.57 and -0.35 dB before the high
  mode's change), and the extracted pair -3.27 dB at ss_hot against -3.01 dB before.
- Tried and dropped, on the schematic at ss_hot: 80, 120 and 160 lvt fingers of 6 um left
  -2.97, -2.86 and -2.80 dB at 1 GHz. A line synthesized again for the new pair's Z_in at tt
  (make line: middle section 258 ohm, ripple 0.48 dB) gave the extracted low mode 1450 MHz at
  ss_hot, but 1621 MHz at tt and 1.56 dB of high-mode peaking at ff_cold, past its 1 dB.

The planted fault stopped applying
----------------------------------

- Symptom: the CI run of 0e20c09 ended with the fault high_short_held in error: its patch
  exited with 1, so the receiver's faults failed although every spec item passed.
- Cause: the patch's schematic hunk carried comment lines of blocks/tia_pair.spice as
  context, and those comments were edited after the patch was written.
- Fix: the patch was written again against the committed pair and checked with
  ``patch -p1 --dry-run`` to apply without offsets; the CI run of 27381cc caught all nine
  faults.

The range flag chattered at a steady light just past its set at cold
---------------------------------------------------------------------

- Symptom: on the datasheet's slow ramp at ss_cold the flag set at 64.7 uA, cleared at
  66.0 uA while the light still rose, set again at 68.6 uA and cleared at 40.4 uA, four
  changes against two. The hold bench on the same circuit (commit 2f616da) found light held
  0.25 to 0.5 uA under the drift's set at ss_cold changing mode 16 to 18 times from 20 to 40 us
  into the hold, and every level from -1 to +2 uA clearing once about 0.33 us after the set
  (single runs at ss_cold while designing, with an earlier cut of the bench that drifted from
  40 uA and stepped at most 20 ns).
- Cause: at the set the coarse integrator started from a fixed 210 uA start level while the
  fine integrator took 0.3 to 0.4 us to fall to its 22 uA pin. Until then the sinks took about
  50 uA more than the light, outp - outn fell to -80 mV, and the unwind and the coarse
  amplifier drove the coarse drive down past the clear threshold, which lies close to the
  drive that the light needs just past the set at cold. Once the flag cleared, the fine loop
  took the light again and passed the set threshold once more.
- Fix: the start copy is a quarter copy of the coarse sink fed from ib_loop and the reference,
  so the coarse waits at the drive that the light needs just past the set (it settles 1 to
  5 mV above the start after a set at tt and ss_cold). After a set the coarse, its unwind and
  its slew assist are held for 0.6 to 1.1 us while the fine reaches its pin, and the latch
  ignores the clear meanwhile.

The latch was left half-set by a slow comparator
------------------------------------------------

- Symptom: with the fix above, two of ten mismatch samples at ff_cold and -40 C still set,
  cleared 7 ns later and set again on the hold bench's 1 uA/us drift (2 ns steps with Gear
  integration, work tree of the fix before the trigger was added).
- Cause: on a slow drift set_n crawls through the latch's input threshold. q sat at 0.78 V,
  where the latch had not regenerated, while the inverters after it already switched the
  mode. The mode's own feedback then moved set_n back.
- Fix: a Schmitt trigger on set_n and on clr (feedback devices at L 1, thresholds near 0.72
  and 1.03 V at tt), so the latch always sees a fast edge. All ten samples then changed once
  (2 ns steps, trapezoidal rule).

Latch events in the trapezoidal rule
------------------------------------

- Symptom: on the repaired loop the slow ramp at tt read a clear, a set and a clear within
  20 ns, and the hold bench at ff_cold a clear just as the coarse hold-off ended, both with
  steps of at most 20 ns; 1, 5 and 10 ns showed one change each (single runs at tt and
  ff_cold). In the CI run of d6d5ca0 one burst sample of 30 at ss_cold (sample 20, 5 ns steps)
  set, cleared 118 ns later and set again, and failed burst_mode_changes_mismatch.
- Cause: numerical. With the trapezoidal rule the latch's nodes and high rang from one time
  step to the next after a set (q between 1.68 and 1.73 V, q_b between -0.014 and 0.015 V,
  alternately), and when set_l switched the solver's next point landed on the latch's other
  state, with both of its inputs inactive. At 20 ns one such point had the unwind node at
  -0.42 V.
- Fix: the burst, slow ramp and hold decks use Gear integration, and the ramp and hold decks
  step at most 10 ns. The runs that read false changes were run again with Gear (burst at
  ss_cold with its 30 samples) or with steps of 1 to 2 ns, and change the flag once at
  each threshold.

rssi out of its allowance with fast PMOS and slow NMOS
------------------------------------------------------

- Symptom: with the kit's fs models at 85 C and 1.71 V, rssi into 1 kohm reads 2.72, 5.83
  and 14.67 uA at 0, 2 and 10 uA of light, 13.6, 12.8 and 6.7 times its allowance (single
  runs of the rssi bench on the work tree of ee53a7d, schematic supply, extracted pair). At
  100 and 500 uA, at 1.89 V, at -40 and 27 C and at every sign-off corner it holds.
- Cause: the supply is out of regulation at low light. pdbias stays within 25 mV of vdd up
  to 10 uA, and the copy at the pass device's gate carries more than the photodiode draws.
  Which node of the error amplifier limits it was not traced.
- Fix: none yet. No sign-off corner or crossing of the specification uses that skew, so
  the README and the datasheet state the limit beside the rssi rows and pdbias.
