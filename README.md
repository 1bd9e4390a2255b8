# cable-fern

cable-fern is a 1.25 Gb/s photodiode receiver front end on SKY130, built as a hard macro. It turns the current of a 0.3 pF photodiode into a 100 ohm differential output at 63 dBohm or more, runs from 1.71 to 1.89 V over -40 to 85 C, and has an active-high power-down pin with a defined wake-up. Its input is an artificial transmission line of lumped coils with m-derived (bridged-coil) end sections, ended by the input of a shunt-feedback TIA and never by a resistor.

```
 pd_supply: vdd --> pass device --> pdbias (100 pF), copy --> rssi
                            |
  pdbias                    line (coils and MIM capacitors, outside the core)
  |      +--------+     +--------+     +--------+
 PD ==in=| L1||Cb1|--+--|   L2   |--+--| L3||Cb3|==tia_in==+
 0.3 pF  +--------+  C1 +--------+  C2 +--------+    C3    |            tia_pair (core)
                                                           +-- main TIA -----> tia_out --+
                                  rep_in (C_rep to pdbias) --- replica TIA --> rep_out --+
                                        gain step in both copies <-- high                 |
   pd --> bias (constant-gm, start-up, en/en_b) --> ib_drv, ib_loop, ib_pds          driver
                                                                                    outp  outn --> 100 ohm
          offset_loop <-- senses outp/outn, fine and coarse sinks at tia_in, pedestal at rep_in, range flag (high)
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| in | analog input | 0.4 to 0.9 V DC | photodiode anode, first node of the line; photocurrent flows into the pin |
| pdbias | analog output | 0.09 to 0.22 V under vdd with 2 to 500 uA of light at the sign-off corners (within 25 mV of vdd up to 10 uA with fast PMOS and slow NMOS at 85 C and 1.71 V, see Second phase), filtered on chip | photodiode cathode supply; vdd in the dark and in power-down |
| rssi | analog output | current into a resistor to vss, 0 to 1.0 V compliance at 1.71 V | copy of the photodiode's average current, gain 1 |
| pd | digital input | 1.8 V CMOS, static | power-down, active high; high opens every supply path except the pdbias hold, which carries any photocurrent |
| outp, outn | analog output | common mode near vdd - 0.10 V | differential data, 50 ohm back-terminated to vdd on each side; outp rises with photocurrent |
| vdd | supply | 1.71 to 1.89 V | |
| vss | ground | 0 V | ground and substrate |

The photodiode's cathode must go to pdbias and not to vdd. The replica's C_rep returns to pdbias too, so supply noise that reaches pdbias enters both TIA inputs alike.

The outputs take AC coupling or a CML input terminated to vdd. In power-down both outputs sit at vdd through their 50 ohm loads, so a load terminated below vdd draws current through the back-termination, outside the macro's power-down figure.

## Modes

| Mode | Entered | Left | Coarse sink | Gain step | Transimpedance |
|---|---|---|---|---|---|
| low (normal) | power-up, and whenever the range flag clears | | held at zero | open | as in the results below |
| high | the fine sink's drive passes its upper threshold | the coarse sink's drive falls below its lower threshold | integrates | closed, with the input devices degenerated and a sink at each cascode node | about 12 dB lower |

Power-down returns the receiver to the low mode. Every row of the specification is judged in the low mode at 10 uA of average photocurrent. The range, overload, burst, acquisition, ramp and high-mode response benches show the high mode. In the high mode the TIAs' open-loop gain steps down with Rf, so the TIA's input impedance, which ends the line, stays near the line's own and the response is as flat as the low mode's (see Flat high mode below). Each change of mode disturbs the output for up to about 0.5 us (see Strong light below), and the degeneration comes in over 3 to 5 us after a set.

## Results

The TIA pair is drawn and every receiver row simulates its extracted netlist (capacitance only), with the line, driver, offset loop, photodiode supply and bias as schematic, as the specification asks. Every figure below is from single-bench runs (`make runs`: `signoff sim signoff/receiver.toml BENCH`, each row's own corners and mismatch samples) on the work tree of commit 230c7a1, called the runs of 230c7a1 below, unless a row or paragraph names another run. They simulate exactly what `signoff run` simulates. Besides the five corners of the specification, every row without its own corner list also runs at ss_hot_poly_low (ss, 1.71 V, 85 C, poly and MIM at their low corner), a crossing of the specification's ranges.

signoff's table marks each receiver row "met on the schematic", because it labels a row so whenever any block of its deck has no layout. Its note names those blocks (line, driver, offset_loop, pd_supply, bias), and the run decks hold the extracted pair. The Source column below says which netlist the pair was. The table's label is signoff's own and gates nothing, so it is written down here rather than listed as pending.

Every row of the specification is judged in the low mode at 10 uA, with the photodiode's cathode on pdbias and rssi loaded by 1 kohm.

| Row | Limit | tt | Worst | Source |
|---|---|---|---|---|
| Transimpedance | >= 63 dBohm | 68.1 dBohm | 64.1 dBohm (ss_hot_poly_low), 65.7 dBohm (ff_hot) | extracted pair |
| -3 dB bandwidth | >= 600 MHz | 1705 MHz | 879 MHz (ss_hot) | extracted pair |
| Low cutoff | <= 1000 kHz | 409 kHz | 584 kHz (ff_cold) | extracted pair |
| Input noise, 10 kHz to 1 GHz | <= 350 nA | | 178 nA (ss_hot) | extracted pair |
| Output offset, 3 sigma of 30 samples | within 10 mV | -2.5 to 2.2 mV | 2.6 mV (ff_hot) | extracted pair, mismatch on every device |
| Supply power | <= 29 mW | 22.9 mW (CI run of c4016c5) | | extracted pair |
| Power-down current, dark | <= 5 uA | | 0.019 uA (ff_hot, CI run of c4016c5) | extracted pair |
| Wake-up | <= 10 us | 0.54 us (CI run of c4016c5) | 1.41 us (ss_hot, same run) | extracted pair |
| PRBS7 errors, 1.25 Gb/s | 0 | 0 | | extracted pair |
| PRBS5 errors | 0 | 0 | 0 at every corner | extracted pair |
| Phase margin, main TIA with line | >= 45 deg | 98.0 deg | 95.5 deg (ss_cold) | extracted pair |
| Phase margin, replica TIA | >= 45 deg | 96.5 deg | 95.8 deg (ss_cold) | extracted pair |
| Phase margin, offset loop | >= 45 deg | 87.3 deg | 86.7 deg (ff_cold) | extracted pair |
| Bias start-up, 1 and 100 us ramps | <= 5 us | 0 us | 0 us | schematic (bias alone) |
| Model bandwidth agreement | <= 10 % | 0.2 % | 0.6 % (ff_hot) | model against the extracted pair |
| Eye opening, PRBS7 (stretch) | >= 60 % | 95.6 % | | extracted pair |

The repair of the range flag at a steady light (see Steady light near a threshold) moved three rows, which the table gives from the sign-off run of `.ci/run` on a clean clone of c4016c5 (the CI run of c4016c5): the power rose by under 0.1 mW with the start copy's 46 uA, the power-down current at ff_hot rose from 0.005 to 0.019 uA, and the wake-up at ss_hot from 1.17 to 1.41 us. The start copy's lvt mirror from the reference, which feeds a diode, is the likely leakage path, and the cause of the slower wake-up was not traced. Both rows keep wide margins. The power-down row is judged in the dark. Light present in power-down draws its photocurrent from vdd on top of that figure, through the pdbias hold and the photodiode into the input clamp: 10.019 uA at ff_hot with 10 uA of light (single run of a copy of the sleep bench with 10 uA, work tree of ee53a7d, extracted pair).

The CML tail was cut from 6 to 4 mA to bring the power under 24 mW at tt (26.8 mW before). The power fell again, to 22.8 mW, when the TIA loads grew to 4.3 um with the flat high mode. This cost 1.2 dB of transimpedance at tt and 0.8 dB at ss_hot_poly_low, which keeps 1.1 dB above the row. The wake-up fell from 6.0 to 1.19 us (worst corner) with the offset loop's start-up boost and slew assist, which came with the protection against strong light.

The bandwidth at ss_hot is the fragile figure of the table. There the response runs within a few tenths of a dB of -3 dB from 1 to 1.5 GHz, so a few fF at tia_in or across Rf move the crossing by hundreds of MHz. It read 1531 MHz before the guard across Rf was drawn and 1007 MHz after it, although the |Zt| curve at ss_hot moved by under 0.1 dB at every frequency (-3.01 dB against -2.92 dB at 1 GHz; single ac runs on the extracted pair, work trees of 1493d87 and 76187ea with the 2.2 um Cf, see the failures). A 20 um coarse-sink switch in place of the 10 um one read 1057 MHz (single ac runs while designing). A pre-stage with longer loads and less current read 905 MHz there (see the failures). The same ac deck run in plain ngspice without the compatibility mode that signoff sets (`ngbehavior=hsa`) reads 1037 MHz at ss_hot (single run while designing, on the work tree of 2476b34). The flat high mode's short and loads then took it to 879 MHz, with the curve 0.26 dB lower at 1 GHz (-3.27 against -3.01 dB, see Flat high mode). The row itself holds with margin either way. The start-up time reads 0 because the core current is already within 2 % of its final value when vdd passes 95 %.

The project's own rows of the first phase, in the same runs:

| Row | Limit | Worst | Source |
|---|---|---|---|
| vdd less the TIA gain node | >= 250 mV | 884 mV (ss_cold) | extracted pair |
| VDS - VDSAT of the TIA input devices and cascodes | >= 50 mV | 106 mV (ss_hot_poly_low) | extracted pair |
| Spread of Z_in, 50 MHz to 1 GHz | <= 15 % | 9.6 % (ss_hot) | extracted pair |
| Power-down current of the pair | <= 2 uA | 0.002 uA (ff_hot) | extracted pair |
| Offset at 0 and 25 uA, no mismatch | within 10 mV | 0.32 mV (ff_hot, 0 uA) | extracted pair |
| Low cutoff at 0 and 25 uA | <= 1000 kHz | 659 kHz (ff_cold, 25 uA) | extracted pair |
| Offset at 0 and 25 uA, 3 sigma of 30 samples | within 10 mV | 2.7 mV (ff_hot, 0 uA) | extracted pair |
| Start-up branch current once running | <= 0.25 uA | 0 uA | schematic (bias alone) |
| Model transimpedance | >= 63 dBohm | 63.8 dBohm (ss_hot_poly_low) | model |
| Model's largest Zt difference, 1 MHz to 1.5 GHz | <= 1 dB | 0.33 dB (ss_hot) | model against the extracted pair |
| Model's low cutoff difference | <= 10 % | 3.5 % (ss_hot) | model against the extracted pair |
| Model's noise against the noise bench, ss_hot | <= 10 % | 0.30 % | model against the extracted pair |

The noise bench splits its total by source. At ss_hot (runs of 230c7a1, `post.log` of the noise run) the shares are: TIA pair 152 nA, sinks 64 nA, driver 55 nA, coils 31 nA, offset loop 23 nA, bench source resistance 13 nA, bias 11 nA, photodiode supply 0.1 nA. The extracted pair numbers its devices, so its Rf, amplifier and load shares are one group, and the split prints no figure for the groups of the schematic pair's own device names, with a line that says why. On the schematic, in the sign-off run of e072554, they were Rf main 71 nA, Rf replica 81 nA, main amplifier 81 nA, replica amplifier 61 nA and loads 26 nA.

### Second phase

The rows of the photodiode supply, the signal strength and the input range, in the same runs. They are the project's own and sit in `signoff/receiver.toml`.

| Row | Limit | tt | Worst | Source |
|---|---|---|---|---|
| rssi error at 0, 2, 10, 100, 500 uA, share of 5 % of reading plus 0.2 uA, sign-off corners | <= 100 % | 6.5 % (500 uA) | 20.9 % (ff_hot, 2 uA) | schematic supply, extracted pair |
| rssi error at 10 uA, 3 sigma of 30 samples | within 0.7 uA | -0.41 to 0.34 uA | | schematic supply, extracted pair |
| Supply rejection at 100 MHz, photodiode on pdbias | >= 20 dB | 29.6 dB | 29.3 dB (ss_cold) | extracted pair |
| PRBS5 errors with 20 mV pp at 400 MHz on vdd | 0 | 0 | 0 at every corner | extracted pair |
| PRBS5 eye with 20 mV pp at 400 MHz on vdd, one PRBS5 period | >= 60 % | 94.5 % | 88.8 % (ff_cold) | extracted pair |
| Phase margin, photodiode supply loop, 2 uA to 1 mA | >= 45 deg | 57.9 deg | 53.4 deg (ff_cold) | schematic supply |
| Phase margin, main TIA loop, high mode at 500 uA | >= 45 deg | 115.1 deg | 112.3 deg (ff_cold) | extracted pair |
| Phase margin, replica TIA loop, high mode at 500 uA | >= 45 deg | 110.7 deg | 109.8 deg (ff_cold) | extracted pair |
| Offset at 0, 25, 100, 500 uA, mode reached from power-up | within 10 mV | 0.82 mV (500 uA) | 2.8 mV (ss_hot, 500 uA) | extracted pair |
| Low cutoff at 0, 25, 100, 500 uA | <= 1000 kHz | 463 kHz (25 uA) | 659 kHz (ff_cold, 25 uA) | extracted pair |
| Mode at 0 and 25 uA | low | low | low at every corner | extracted pair |
| Mode at 100 and 500 uA | high | high | high at every corner | extracted pair |
| Recovery after 5 us of 500 uA, back within 10 mV | <= 2 us | 0.35 us (CI run of c4016c5) | 0.69 us (ss_cold, same run) | extracted pair |
| Mode changes in that record | exactly 2 | 2 | 2 at every corner | extracted pair |
| The same over 30 samples at tt and at ss_cold | <= 2 us, exactly 2 | 0.31 to 0.45 us at tt, 2 changes in every sample (CI run of c4016c5) | 0.57 to 1.00 us at ss_cold, 2 changes in every sample (same run) | extracted pair, mismatch on every device |
| PRBS7 errors, 0 to 1 mA | 0 | 0 | 0 at every corner | extracted pair |
| Highest tia_in on that record | <= 1.2 V | 0.98 V | 1.05 V (ss_cold) | extracted pair |
| Smallest pdbias - in on that record | >= 0 V | 0.56 V | 0.38 V (ss_cold) | extracted pair |

Supply rejection at the other frequencies (psrr bench, same runs): 47 to 50 dB at 1 MHz, 42 to 44 dB at 10 MHz and 18 to 20 dB at 400 MHz over the corners. The ripple bench judges one PRBS5 period, so one phase of the ripple against the pattern: the ripple runs 9.92 cycles a period, and other periods meet other phases. The rssi error is worst at 2 uA at ff_hot, 0.06 uA against 0.3 uA of allowance. Single runs of the rssi bench on the work tree of ee53a7d (schematic supply, extracted pair) put pdbias 0.09 to 0.22 V under vdd from 2 to 500 uA at the five corners and ss_hot_poly_low, and at vdd in the dark. The allowance holds at those corners, not at every skew of the devices: with fast PMOS and slow NMOS (the kit's fs models) at 85 C and 1.71 V, which no sign-off corner covers, the supply cannot regulate pdbias at low light. pdbias then stays within 25 mV of vdd up to 10 uA, and rssi reads 2.72, 5.83 and 14.67 uA at 0, 2 and 10 uA, 13.6, 12.8 and 6.7 times the allowance. At 100 and 500 uA, and at the same skew at 1.89 V or at -40 and 27 C, rssi stays within it, at most 74 % at 1.89 V and 2 uA. Those are single runs of the rssi bench at that skew on the same work tree. The overload bench starts in the high mode (its latch is forced by `.ic`), so the last three rows show the high mode's steady state. Its tia_in rose from 0.92 to 1.05 V (worst corner) with the flat high mode, because the TIA's input impedance, which carries the data's swing, is now near the line's 234 ohm rather than 90 ohm. The acquisition benches below cover the approach to it. The rssi and stability benches hold the range flag in the mode expected at their current and give figures only from a checked state (the flag at its rail with the hold carrying under 10 nA, pdbias within 0.45 V of vdd, the photodiode reverse-biased); every reverse-bias figure of this README comes from a transient record.

The burst rows' 30 mismatch samples now run at ss_cold as well as tt. At ss_cold the flag used to clear only below 22.3 uA of light, because every threshold scaled with ib_loop, so after a burst some samples stayed in the high mode at 10 uA. Each threshold now has an ib_loop part that cancels the pedestals and a part from a VGS over a poly resistor for the light itself (see the failures). In the range bench at ss_hot and 500 uA the coarse sink still runs in triode (VDS 0.14 V against VDSAT 0.33 V, scratch run of the model's high-mode loop deck on the work tree of 480ef8a), so the offset loop's DC transconductance falls to 6 mS from 218 mS at 100 uA. That is where the 2.8 mV offset and the 143 kHz low cutoff of the range rows at ss_hot come from.

### Strong light

The receiver keeps its input safe from the first instant of strong light, in power-down, while the bias starts and in the low mode before the range flag sets:

- The pair's headers and its input and gain-node clamps share one gate, which falls only once the cascode gate is up, so the clamps hold the input until the TIA can take the light.
- A 24 um diode-connected lvt guard across each Rf carries the light that the sinks have not yet taken, so tia_in stays near the gain node's floor plus one VGS. It is off in normal operation: the pair's new devices add 0.15 nA of noise at ss_hot (noise bench on the schematic pair, single run on the work tree of 44ff389). Its drawn wiring adds about 4 fF across Rf, so Cf shrank from a 3 um to a 2.2 um MIM (about 9 fF less).
- The guard hangs 17.5 fF on tia_in, to ground and across Rf, and the 4 um input clamp 3.0 fF against 0.8 fF for the old 1 um one (ac of the extracted strips alone at tt, scratch deck on the work tree of 44ff389). With the gain switch (about 24 fF) and the sinks' port (about 30 fF) the additions at tia_in come to about 76 fF of their 80 fF budget.
- In power-down a 4 um input clamp carries up to 1 mA, and a 60 um hvt switch holds pdbias near vdd. That switch lets go only once the photodiode supply's bias is up.
- The offset loop's start-up boost pulls its mirror gate down hard until a copy of the mirrors says that it is near its level, and its slew assist pushes 5 uA more into the active integrator while the output stays above about 30 mV. The flag sets 0.64 to 1.35 us after a release with 500 uA present (the loop's scratch wake-up deck at every corner, extracted pair, work tree of e935f95, before the protection was merged).

The acquisition benches give the photodiode its junction (a diode with is = 1 pA and n = 1.2 across it), so light that the receiver cannot take forward-biases the photodiode. `benches/acquisition.sp` records from power-down with 500 uA or 1 mA of DC light present, through the release of pd at 0.2 us, for 12 us. `benches/acquisition_step.sp` starts from the low mode at 10 uA (the flag held low for the operating point only, its hold checked) and steps to PRBS7 between 0 and 1 mA. Both record tia_in and pdbias - in over the whole record. Rows of the CI run of c4016c5:

| Row | Limit | tt | Worst | Source |
|---|---|---|---|---|
| Highest tia_in, wake-up with 500 uA and 1 mA present | <= 1.2 V | 0.95 V (500 uA), 1.02 V (1 mA) | 1.14 V (ss_hot_poly_low, 1 mA) | extracted pair |
| Smallest pdbias - in, same records | >= 0 V | 0.65 V (500 uA), 0.52 V (1 mA) | 0.32 V (ss_hot_poly_low, 1 mA) | extracted pair |
| Release to output within 10 mV, 500 uA present | <= 10 us | 1.89 us | 6.20 us (ss_hot) | extracted pair |
| Highest tia_in, step from 10 uA to PRBS7 of 0 to 1 mA | <= 1.2 V | 1.02 V | 1.12 V (ss_hot_poly_low) | extracted pair |
| Smallest pdbias - in, same record | >= 0 V | 0.45 V | 0.30 V (ss_hot_poly_low) | extracted pair |
| Bit errors in the PRBS7 period from 5.08 us after the step | 0 | 0 | 0 at every corner | extracted pair |
| Mode changes on a slow ramp with data | exactly 2 | 2 | 2 at every corner | extracted pair |

With 1 mA the output stays railed (about +0.1 V), since 1 mA of DC is past the 0.5 mA range, so the settling row is judged at 500 uA only. The step's record is short to keep CI short, but the same records read with the eye tool's earlier periods (`tools/eye.py --repeat N`) show no errors from the second PRBS7 period on, 0.1 us after the step, at every corner (the first period has 13 errors at ss_hot and 9 at ss_hot_poly_low; every period from the second to the row's 51st read in the records of the runs of 230c7a1). The eye in the period that the row judges is 87 to 95 % over the corners. The settling after a wake-up in 500 uA takes up to 6.20 us (ss_hot), against 2.23 us before the flat high mode, because the degeneration comes in over 3 to 5 us after the flag sets and the output moves again while it does. At tt it takes 1.89 us, against 1.27 us before the repair of the flag at a steady light (runs of 230c7a1); the cause of the difference was not traced. The output's mean over a period takes about 4 us after the step to come within 10 mV at tt, because the clipped data hides part of the error from the coarse loop (offset loop's scratch runs while designing, extracted pair, before the merge of the protection).

`benches/ramp_data.sp` holds the light at 20 uA through wake-up and then ramps it at 10 uA/us up to 105 uA and down to 12 uA, with PRBS7 of 20 uA pp on it. `tools/ramp.py` counts the flag's changes and times how long each disturbs the output: from the flag's crossing until the output's mean over one PRBS7 period is back for good within 10 mV of the old mode's level or of the level the new mode settles to. A ramp twice as fast moved the clear's disturbance at tt from 0.32 to 1.38 us (single runs at tt and ss_cold on the work tree of 44ff389, extracted pair), so the bench keeps 10 uA/us. CI run of c4016c5, extracted pair:

| Corner | Flag sets at | Flag clears at | Disturbance at the set | Disturbance at the clear | Period mean at its extreme, set and clear |
|---|---|---|---|---|---|
| tt | 74.8 uA | 41.1 uA | 0.14 us | 0.27 us | -58 mV, +62 mV |
| ss_hot | 66.3 uA | 32.3 uA | 0.16 us | 0.37 us | -59 mV, +54 mV |
| ss_cold | 69.7 uA | 33.4 uA | 0.30 us | 0.48 us | -67 mV, +58 mV |
| ff_hot | 82.7 uA | 50.0 uA | 0.12 us | 0.14 us | -52 mV, +50 mV |
| ff_cold | 86.7 uA | 48.5 uA | 0.12 us | 0.20 us | -51 mV, +60 mV |
| ss_hot_poly_low | 84.0 uA | 49.9 uA | 0.12 us | 0.19 us | -49 mV, +45 mV |

During a mode change the data stays on the outputs, but their difference's mean moves: at a set it falls to about -50 to -70 mV, and at a clear it rises to about +45 to +60 mV, for the times in the table (the extreme is the most negative or positive mean over one period within 1.5 us of the change, read from the same records). Data of 20 uA pp is about 50 mV pp at the output in the low mode and 13 mV pp in the high mode, so a shift of that size would close the eye at a fixed 0 V threshold while it lasts. A link should therefore expect errors for up to about 0.5 us at each mode change; the flag's hysteresis (33 to 38 uA at every corner here) keeps such changes rare. The set and clear currents on this ramp lag those of the datasheet's slower ramp without data by a few uA.

### Steady light near a threshold

The flag changes once as the light crosses a threshold and then holds, however slowly the light drifts and wherever it stops. At a set the coarse sink starts at the drive that the light needs just past the set, and the coarse integrator waits 0.6 to 1.1 us while the fine one comes down to its pin, so the coarse drive stays one hysteresis above the clear threshold (see the Blocks notes and the failures).

Two benches judge it without data, each with rows of its own at the five corners, at ss_hot_poly_low, and at tt and ss_cold with 1.89 V and -40 C:

- The datasheet's slow ramp (`benches/ramp.sp`: 20 to 150 uA and back at 3.25 uA/us) must change the flag exactly twice, also over 10 mismatch samples at tt and -40 C.
- `benches/hold.sp` wakes at 50 uA (or 100 uA), drifts the light up (or down) at 1 uA/us until the flag's own set (or clear), steps it by -0.5, -0.25, 0, 0.5 or 2 uA further that way (a negative step goes back across the threshold) and holds it for 40 us. `tools/flag.py` counts the changes in the whole hold and from 20 us on, and both must be zero, also at the set over 10 mismatch samples at tt and -40 C with steps of -0.25 and 0.5 uA. The bench's own latch marks the flag's change and stops the drift, so the held level follows each corner's and each sample's threshold.

Both decks, like the burst bench, use Gear integration, and both step at most 10 ns: with the trapezoidal rule the latch's nodes rang from one step to the next and the latch read false changes (see the failures).

Before the repair (commit 2f616da, every row of both benches) the slow ramp changed the flag 4 times at ss_cold and at tt and ss_cold with 1.89 V and -40 C, and 4 to 8 times in every mismatch sample; light held 0.5 uA under the drift's set at ss_cold changed the flag 59 times in 40 us, 32 of them in the last 20 us, and 0.5 uA past it at tt with 1.89 V and -40 C 63 times. After it, in the sign-off run of `.ci/run` on a clean clone of c4016c5 (the CI run of c4016c5), every run of the rows holds the flag:

| Corner | Slow ramp: sets at | clears at | changes | Hold: set on the drift | clear on the drift | changes in 40 us, any step |
|---|---|---|---|---|---|---|
| tt | 71.7 uA | 44.7 uA | 2 | 70.7 uA | 45.9 uA | 0 |
| ss_hot | 61.7 uA | 37.2 uA | 2 | 60.2 uA | 38.9 uA | 0 |
| ss_cold | 65.6 uA | 37.3 uA | 2 | 64.4 uA | 38.6 uA | 0 |
| ff_hot | 80.1 uA | 53.4 uA | 2 | 79.2 uA | 54.5 uA | 0 |
| ff_cold | 84.5 uA | 51.3 uA | 2 | 83.8 uA | 52.2 uA | 0 |
| ss_hot_poly_low | 81.1 uA | 53.5 uA | 2 | 80.2 uA | 54.7 uA | 0 |
| tt, 1.89 V, -40 C | 75.1 uA | 45.7 uA | 2 | 74.3 uA | 46.8 uA | 0 |
| ss_cold, 1.89 V, -40 C | 69.1 uA | 40.7 uA | 2 | 68.0 uA | 41.9 uA | 0 |
| tt, -40 C, 10 mismatch samples | 71.7 to 82.1 uA | 36.3 to 72.3 uA | 2 in every sample | 70.7 to 81.2 uA | | 0 in every sample |

Mismatch spreads the clear far more than the set (sigma 11 uA against 3 uA on the slow ramp at tt and -40 C), because the coarse amplifier's offset moves the coarse drive at a given light in the high mode. The sample with the least hysteresis kept about 10 uA. The circuit before the repair spread it as much (37.7 to 75.3 uA).


The protection was worked first on the schematic, then on the drawn pair (see the failures). Before it, on the work tree of 1493d87 with a scratch copy of the wake-up deck and the extracted pair, tia_in reached 2.16 V at tt with 500 uA present and the photodiode was forward-biased by 0.62 V. With the protection but before the offset loop's start-up boost and slew assist (acquisition bench at every corner on the work tree of dd12fd6), the output needed 5.0 us (tt) to 7.1 us (ss_cold) after release to come within 10 mV.

### Flat high mode

The gain step alone cut the TIA's input impedance, (Rf + RL)/(1 + A), to about 90 ohm against the line's 234 ohm, and with the photodiode's end of the line open the mismatch rang: 7.5 dB of peaking near 1.2 GHz at tt and 500 uA, and a PRBS7 eye of 100 uA pp about 150 uA of 81.8 % at tt, 74.1 % at ss_hot and 65.1 % at ff_cold (ac_high and eye_high benches on the work tree of db65239, extracted pair). The high mode now steps the TIA's open-loop gain down with Rf:

- A sink at each cascode node, a 24-finger mirror of a reference set by vdd less one VGS over poly, takes 0.90 to 1.46 mA of the load current, so the input devices run at 1.05 to 1.9 mA.
- A 64 ohm resistor degenerates each copy's input devices. A 480 um short bypasses it in the low mode (1.5 ohm), and the loads grew from 4.0 to 4.3 um to make up the short's own degeneration there.
- With both, A falls to about 3.4 and Z_in at 50 MHz is 235 to 315 ohm over the corners, while tia_in stays within 0.05 V of its low-mode level, so the gain-step switch keeps its overdrive and the tia_in rows keep their margin (schematic, scratch operating-point deck at 500 uA).
- The cascode gate rises by about 0.12 V in the high mode, so the degenerated input devices keep their VDS.
- The shorts open slowly, driven by a 0.5 uA copy of the sink reference, and are fully open 3.3 to 5.4 us after the flag sets (schematic, acquisition bench at 500 uA at tt, ss_hot and ff_cold). Opened at once, they met the input devices at full current while light still flowed in the guards, and tia_in reached 1.47 V at ss_cold with 1 mA (see the failures).

`benches/ac_high.sp` holds the flag at vdd through 1 kohm as the range bench does, and gives figures only if the hold carries under 10 nA, the flag sits at vdd and the photodiode is reverse-biased. It prints |Zt| at 50 MHz, the peaking above 50 MHz, the -3 dB bandwidth, and the step from the low mode at 10 uA with the flag held clear in the same run. `benches/eye_high.sp` holds the flag the same way for the operating point at the mean light, lets go at t = 0, and reads one PRBS7 period of 100 uA pp after an 8-bit preamble, with the flag required at vdd throughout. It steps at most 5 ps, because 20 ps steps smoothed the ringing of the old design into an eye 5 points too open (see the failures). Rows of the runs of 230c7a1:

| Row | Limit | tt | Worst | Source |
|---|---|---|---|---|
| Peaking, 100 and 500 uA | <= 1 dB | 0 dB | 0.82 dB (ff_cold, 500 uA) | extracted pair |
| -3 dB bandwidth, 100 and 500 uA | >= 600 MHz | 1807 MHz (100 uA), 1801 MHz (500 uA) | 790 MHz (ss_hot, 100 uA) | extracted pair |
| PRBS7 eye, 100 uA pp about 150 and 500 uA | >= 80 % | 97.1 % (150 uA), 96.2 % (500 uA) | 90.4 % (ff_hot, 500 uA) | extracted pair |
| Bit errors on that record | 0 | 0 | 0 at every corner | extracted pair |
| Phase margin, main TIA loop, high mode at 500 uA | >= 45 deg | 115.1 deg | 112.3 deg (ff_cold) | extracted pair |
| Phase margin, replica TIA loop, high mode at 500 uA | >= 45 deg | 110.7 deg | 109.8 deg (ff_cold) | extracted pair |

| Corner | Zt at 50 MHz, 100 / 500 uA | Step from the low mode | Peaking, 100 / 500 uA | Bandwidth, 100 / 500 uA |
|---|---|---|---|---|
| tt | 55.9 / 55.6 dBohm | 12.2 / 12.4 dB | 0 / 0 dB | 1807 / 1801 MHz |
| ss_hot | 56.3 / 55.2 dBohm | 11.8 / 13.0 dB | 0 / 0 dB | 790 / 1702 MHz |
| ss_cold | 58.2 / 58.1 dBohm | 11.5 / 11.7 dB | 0 / 0 dB | 1768 / 1751 MHz |
| ff_hot | 53.1 / 52.6 dBohm | 12.6 / 13.1 dB | 0 / 0.22 dB | 1858 / 1850 MHz |
| ff_cold | 54.5 / 54.5 dBohm | 12.5 / 12.6 dB | 0.77 / 0.82 dB | 1880 / 1879 MHz |
| ss_hot_poly_low | 52.2 / 51.7 dBohm | 11.9 / 12.4 dB | 0 / 0 dB | 1853 / 1842 MHz |

Peaking is the largest |Zt| above 50 MHz over its 50 MHz value, so a response that only falls reads 0 dB. At ss_hot and 100 uA the response runs within a few tenths of a dB of -3 dB from about 0.8 to 1.5 GHz, like the low mode's there, so its crossing is the fragile figure. The overload bench's 0 to 1 mA eye reads 87 to 95 % and its tia_in at most 1.04 V (ss_cold), the steady state of the rows under Second phase.

![Transimpedance in both modes](doc/datasheet_modes.png)

|Zt| at tt in the low mode at 10 uA and in the high mode at 100 and 500 uA, from the ac_high bench (plot runs of 230c7a1, `make plots`).

What the high mode cost:

- The low mode's |Zt| at ss_hot lies 0.26 dB lower at 1 GHz than before (-3.27 against -3.01 dB), so its bandwidth there reads 879 MHz against 1007 MHz (ac bench, runs of 230c7a1 against those of 44ff389). With a 3 ohm short and 4.0 um loads the loss was 0.7 dB at 1 GHz on the schematic; a short of 960 um in lvt still left 0.2 dB, and a line synthesized again for the new pair (middle section 258 ohm) gave back the low mode at ss_hot but raised the high mode's peaking at ff_cold to 1.56 dB (see the failures).
- The wake-up from power-down with 500 uA present settles later (see Strong light), because the output moves again while the degeneration comes in.
- The pair grew from 78.4 x 69.7 to 86.4 x 116.3 um, mostly for the shorts and the sinks.
- The model fits the degenerated pair's transconductance with a lead (see the failures) and prints its agreement with the high mode's curve: at most 0.58 dB from 1 MHz to 1.5 GHz at 100 and 500 uA over the six corners (ss_hot, 500 uA), model bench in the runs of 230c7a1.

### Drawn core

`layout/tia_pair.py` draws the pair with gdstk into `build/gds/tia_pair.gds`, 86.4 x 116.3 um (10050 um2 in LVS, CI run of 0e20c09), with the gain step, the guard and the high mode's devices of both copies, and C_rep on a plate of its own that returns to the pdbias pin. `signoff run signoff/tia_pair.toml`, which CI runs, holds it to zero DRC errors in KLayout's deck and in Magic's full rules, an LVS match and the Z_in spread row at the five corners on its extracted netlist (worst 9.6 % at ss_hot in the runs of 230c7a1), and applies the layout fault.

![tia_pair layout](doc/tia_pair_layout.png)

The picture is written by `layout/plot.py` from the GDS (`make layout-plot`).

- The input devices of main and replica sit in one row of 16 two-finger units of 6 um in the order ABBA four times, so both centroids fall on the row's middle, with a shorted dummy at each end. The cascodes and the hvt headers follow the same order in their own rows.
- The Rf, load and a shorted dummy strip of each copy sit in one resistor row, mirrored about the middle, with Cf above each Rf. Each copy's gain-step resistor sits outside its dummy in the same row, and both gain-step switches (8 fingers of 6 x 0.15 um, lvt) share a substrate ring above the row, with `high` on met2. The replica's routing mirrors the main copy's except where rep_out's trunk crosses the tia_out bus.
- A substrate tap ring surrounds the NMOS rows and an n-well tap ring the headers. The 1.9 pF cascode decoupling MIM sits beside the core on a vss bottom plate, and the 0.3 pF C_rep on its own plate with a pdbias tab.
- Each input unit's drain meets its cascode's source on met1, so the branch current crosses no cut there. Every other current path has cuts for its current.
- Each copy's guard (four fingers of 6 um, lvt) sits in the switches' ring between its switch and the load trunks. Its drain strips join the feedback bar on met2 and its gate pad joins a drain strip, and its source strips drop on met4 to Cf's gain-node strap. The outer strips are the sources, since on the gain node they cost less bandwidth than on the input.
- The release of the headers and clamps (an hvt pfet in the header ring and two nfets in series in the NMOS ring) drives one met4 line at the right edge, which reaches the header gates and the clamps' gate line.
- The high mode's devices sit in their own ring under the NMOS rows, mirrored about the middle: each copy's input sources reach its own met2 source bus, which a met3 strap as wide as the short takes to the 40-finger short and to the two degeneration strips. The 24-finger sinks of both copies flank the one-finger reference at the middle, and a met4 riser beside the input rows takes each cascode node down to its sink. The inverter making high_b, the shorts' pull-up and slow pull-down, the reference's hvt head and its off switch sit in one row below, and the cascode bias lift is four more strips in the bias string.

`make wiring` extracts the pair and prints its critical nets and the current per cut. On the work tree of 230c7a1:

| Net | Former estimate | Extracted |
|---|---|---|
| tia_in | 10 fF | 13.8 fF |
| tia_out | 15 fF | 31.1 fF |
| rep_in | 10 fF | 33.1 fF |
| rep_out | 15 fF | 29.2 fF |
| tia_fb | | 17.9 fF |
| main_x | | 71.9 fF |
| main_s | | 147.4 fF |

The currents are the pair's largest supply current over the five corners in the tia_pair bench (7.83 mA, 0.490 mA a unit), spread over the cuts that the script counts in the drawn boxes of each path. The short and the degeneration are counted with a whole copy's current and each sink with half of it, a bound rather than a simulated share. The worst path is each sink's drain bar to its cascode-node riser, 0.326 mA per via2 and via3 cut against 0.48 mA in the kit's technology LEF at 90 C (68 %). The output bus to the gain-node trunk carries 0.261 mA per via2 cut. Each input unit's drain contacts carry 0.031 mA per mcon, and the cascode drain to the output bus 0.122 mA per via cut against 0.29 mA. The guards carry current only while the receiver acquires strong light (about 1 us after a release or a step), so their paths are not in the report. signoff checks no current density, so this table is the project's own check and does not gate CI. Antenna rules are not run by signoff and were not checked.

About 15 fF of rep_in is met4 over met3 under C_rep's top plate, which Magic reports as wiring beside the MIM device although the MIM model may already hold it. rep_in carries the 0.3 pF C_rep, so this moves nothing.

### Planted faults

Each is a patch applied to a copy by signoff. The first four were caught in the CI run of 62a22ee, the fifth came with the model, the next two with the second phase, the next with the protection against strong light, and the last with the flat high mode. The model's own planted bugs (`tests/mutations/`) are applied by pytest, as the Model section says.

| Fault | Patch | Caught by |
|---|---|---|
| Driver pre-stage loads at half their length | tests/faults/driver_load_half.patch | transimpedance, 60.6 dBohm at ss_hot_poly_low (4) |
| Start-up enable switch gated by vss instead of en_b, so it stays on in power-down | tests/faults/startup_enable_on.patch | sleep_current, 11.7 uA at ff_hot |
| Replica Rf drawn one square short in the layout script | tests/faults/replica_rf_short.patch | lvs of tia_pair (L 6.09 against 7.5 um) |
| Start-up injector gate tied to vdd | tests/faults/startup_gate_tied.patch | startup and wakeup (read as never started) |
| Driver pre-stage loads at half their length, seen by the model | tests/faults/driver_load_half.patch | model_transimpedance, 60.2 dBohm at ss_hot_poly_low (4) |
| rssi copy drawn at half the pass device's width | tests/faults/rssi_copy_half.patch | rssi_accuracy, 712 % of the allowance at 10 uA at tt (3) |
| Range flag's hysteresis removed: the latch's feedback input is tied to vdd, so the flag follows the set comparator | tests/faults/flag_no_hysteresis.patch | burst_mode_changes, 38 changes at tt (3) |
| pdbias hold's pull-up gated by vss instead of pbias, so the hold lets go at release before the supply's bias is up | tests/faults/hold_released_early.patch | acquisition_reverse_bias, -0.06 V at tt and -0.43 V at ss_cold with 1 mA (5) |
| Gates of the degeneration's shorts tied to vdd in the schematic and the layout, so the high mode keeps its full open-loop gain | tests/faults/high_short_held.patch | high_peaking, 4.8 dB at tt, 2.7 dB at ss_hot and 6.9 dB at ff_cold with 500 uA (6) |

(3) Single runs at tt on a patched copy of the work tree while designing (for the hysteresis fault, that of a5157f9); the sign-off run applies each patch at every corner of its row.

(5) The acquisition bench on a patched copy of the work tree of 76187ea at every corner, and of 44ff389 at tt and ss_cold with 1 mA (-0.06 and -0.43 V again). The photodiode stays reverse-biased at 500 uA at every corner and at 1 mA at ff_hot and ff_cold, and is forward-biased at 1 mA at tt, ss_hot, ss_cold and ss_hot_poly_low.

(6) The ac_high bench at tt, ss_hot and ff_cold on a patched copy of the work tree of 230c7a1 with its GDS drawn again, where DRC and LVS pass.

(4) Single runs of the ac and model benches at ss_hot_poly_low on a patched copy of the work tree of 44dfe02, with the 4 mA CML tail and before the model's fit changes. The patch was written again for the driver's new lines. On a patched copy of 6d95b06 the model's transimpedance stayed at 63.4 dBohm at ff_hot, so the crossing corner is the one that catches the fault, for the model as for the transistors.

### Crossings of the ranges

`make crossings` runs every bench at ss_cold and at three crossings that no corner of the specification covers: ff_hot_low_vdd (ff, 1.71 V, 85 C, poly and MIM low), ff_hot_poly_high (ff, 1.71 V, 85 C, poly and MIM high) and ff_cold_poly_high (ff, 1.89 V, -40 C, poly and MIM high). The figures below are from `make crossings` on the work tree of 62a22ee, with the extracted pair, before the second phase. The target was not run again after it, so neither its blocks nor its benches are in the table. Every row that the specification or the project judges was met at every crossing. The power row is judged at tt only, and the crossings print it for reference.

| Row | ss_cold | ff_hot_low_vdd | ff_hot_poly_high | ff_cold_poly_high |
|---|---|---|---|---|
| Transimpedance, dBohm | 71.3 | 66.1 | 70.3 | 72.2 |
| Bandwidth, MHz | 1903 | 2019 | 1862 | 1931 |
| Low cutoff, kHz | 409 | 480 | 315 | 451 |
| Noise, nA | 141 | 198 | 169 | 136 |
| Offset, 3 sigma of 30 samples, mV | 3.6 | 3.3 | 3.6 | 3.6 |
| Power, mW (row at tt only) | 18.5 | 30.6 | 22.3 | 25.4 |
| Power-down current, uA | 0.0004 | 0.004 | 0.004 | 0.0005 |
| Wake-up, us | 2.9 | 1.6 | 2.6 | 2.7 |
| PRBS7 and PRBS5 errors | 0 | 0 | 0 | 0 |
| PRBS7 eye, % | 96.2 | 96.3 | 94.2 | 94.9 |
| Phase margin, main, replica, offset loop, deg | 98.6, 96.9, 87.3 | 99.5, 97.0, 87.4 | 100.3, 99.6, 87.9 | 99.9, 99.0, 87.0 |
| Start-up, 1 and 100 us ramps, us | 0 | 0 | 0 | 0 |
| vdd less the gain node, mV | 884 | 980 | 1009 | 1152 |
| VDS - VDSAT margin, mV | 183 | 122 | 152 | 237 |
| Z_in spread, % | 5.2 | 4.1 | 9.7 | 6.8 |
| Offset at 0 and 25 uA, 3 sigma of 30 samples, mV | 3.9 | 3.5 | 3.9 | 3.9 |
| Low cutoff at 0 and 25 uA, kHz | 452 | 521 | 346 | 497 |

The same target was first run on the schematic of commit 1477004, with its estimated wire loads, before the pair was drawn. Every judged row was met there too. The figures that moved most from that run to the table above are the Z_in spread (up by 1.1 to 1.8 points) and the PRBS7 eye (down by 0.3 to 2.4 points). The power figure at ff_hot_low_vdd (30.6 mW) is above the 29 mW of the power row, which the specification judges at the typical corner alone. Fast devices with low poly carry the most current, because the TIA and driver currents are set by poly loads.

### Mismatch beyond the row

`make mismatch` runs the offset bench with 200 fixed-seed samples at tt and ss_cold (work tree of 62a22ee before the second phase, extracted pair, mismatch on every device; not run since):

| Corner | Sigma | 3 sigma about the mean | Worst sample |
|---|---|---|---|
| tt | 1.02 mV | -2.93 to 3.17 mV | -2.39 and 2.36 mV |
| ss_cold | 1.05 mV | -2.96 to 3.35 mV | -2.37 and 2.47 mV |

No sample came near the 10 mV of the offset row.

## Blocks

Block currents at tt: the pair's is from the tia_pair bench on the extracted pair and the total from the ac bench's operating point, both in the runs of 230c7a1. The driver's is the ac bench's operating point with the driver's supply pin read through a 0 V source, in a single run at tt on the work tree of bd70f71 (8.35 mA for the driver with the driver of ad98987). The driver's stage gains are from the model bench at tt in the same runs. The photodiode supply's is from its own scratch deck on the schematic while designing, and the bias's from its scratch deck before the second phase. The offset loop's was not measured alone since the coarse range was added.

| Block | File | Function | Current at tt |
|---|---|---|---|
| coil | blocks/coil.spice | L with series R for Q = 8 at 1 GHz, 10 fF winding capacitance at each end | 0 |
| line | blocks/line.spice | three coils (two bridged, m of 0.82 and 0.87), three MIM shunt capacitors | 0 |
| tia_pair | blocks/tia_pair.spice, drawn by layout/tia_pair.py | main and replica TIA: cascoded nfet_01v8_lvt common source, 310 ohm poly load, Rf 2 kohm with Cf 11 fF (about 20 fF with the guard's wiring), gain step (1.0 kohm behind a 48 um lvt switch) across each Rf; in the high mode a 64 ohm degeneration (shorted by 480 um in the low mode), a 24-finger sink at each cascode node and a 0.12 V lift of the cascode gate; a 24 um diode-connected lvt guard across each Rf, hvt headers, input (4 um) and gain-node clamps released with the headers once the cascode gate is up; C_rep to pdbias | 6.0 mA |
| driver | blocks/driver.spice | pseudo-differential lvt pre-stage (gain 3.0) and CML stage with 50 ohm loads and a 4 mA tail (gain 0.48) | 6.4 mA |
| offset_loop | blocks/offset_loop.spice | fine path: NMOS-input folded cascode, 6.5 pF integrator, degenerated sink at tia_in up to the set threshold, 10 uA pedestal at rep_in; coarse path: its own folded cascode (drawn larger for matching) and 3.2 pF integrator, 36 um sink behind a drain switch and 250 ohm, 112.5 uA high-mode pedestal, a start level at the drive that the light needs just past the set, a hold-off of 0.6 to 1.1 us after a set, unwind pair; slew assist on both integrators; range flag (set-dominant latch behind two Schmitt triggers, set on the fine drive near 72 uA of light and clear on the coarse drive near 45 uA at tt on the datasheet's slow ramp, each threshold partly from ib_loop and partly from a VGS over poly); start-up boost on the mirror gate | not measured alone |
| pd_supply | blocks/pd_supply.spice | 800/0.3 um PMOS pass device into pdbias with 101 pF, error amplifier on level-shifted inputs with a resistor-and-diode gate load, equal PMOS copy into rssi through a regulated cascode, pdbias held at vdd in power-down by a 60 um hvt switch that lets go once the supply's bias is up | 0.19 mA plus the rssi copy |
| bias | blocks/bias.spice | constant-gm core with start-up, pd buffers for en and en_b, ib_drv (100 uA), ib_loop (10 uA) and ib_pds (10 uA) | 0.16 mA plus ib_pds |
| receiver | blocks/receiver.spice | top level | 12.8 mA |

Notes on the architecture as built:

- The TIA sets its own current through its load resistor (about 3 mA a copy, 6.0 mA for the pair in the tia_pair bench at tt), and its cascode bias string is internal and gated. The bias block therefore has no ib_tia output.
- The TIA outputs sit at one lvt VGS (0.78 V at tt, schematic, offset_range bench in `make tt`). The driver's pre-stage is two lvt common-source devices whose gates sit at that level, so each carries a fixed fraction of the TIA input device's current, and their joined sources reach ground through the power-down footer. A PMOS-input pre-stage was dropped because pfet_01v8_lvt at its minimum L of 0.35 um has an fT near 3 GHz at gm/ID 10 (tables/gmid.md).
- The error amplifier is an NMOS-input folded cascode whose input range reaches vdd, so no resistor divider hangs from the outputs.
- The line was synthesized numerically against the pair's simulated Z_in(f) (`make line`), now the extracted pair with its gain step. Its middle section sits at 234 ohm rather than in the 150 to 200 ohm range first aimed at, because Z_in is near 250 ohm at tt. The synthesis holds both end sections to m of 0.9 or less, so each bridge puts a real attenuation pole above the band.
- pd_supply has a sense pin, pdbias_fb, which the top level joins to pdbias, so that the stability bench can open the supply loop there, as with tia_fb.
- The range flag drives the gain step, the degeneration's shorts, the sinks and the cascode lift through `high`. In the high mode the fine integrator is tied through 12 kohm to the level of a 22 uA fine sink, because two integrators on one error have no defined split, and the coarse integrator waits at its start level in the low mode.
- The start level is the coarse drive that the light needs just past the set threshold with the fine sink at its pin, so a set moves neither sink. It comes from a quarter copy of the coarse sink fed by ib_loop and the reference, like the clear comparator, and so lies one hysteresis above the clear threshold at every corner.
- The fine integrator takes 0.3 to 0.4 us to come down to its pin after a set. Until then the sinks take more than the light, so the coarse integrator, its unwind and its slew assist stay held for 0.6 to 1.1 us after the set (2.5 uA from vbp into 2 pF), and the latch ignores the clear comparator meanwhile.
- Both comparator nodes move slowly when the light drifts, so each passes a Schmitt trigger (0.3 V of hysteresis) before the latch.
- The pair's headers and its input and gain-node clamps share one gate, head_b. It rises with en in power-down and falls only once the cascode gate has turned on a series nfet, so the clamps let go of the input when the TIA can take the light. The cascode gate's own clamp still follows en.
- `tia_fb` and `rep_fb` are the pair's feedback pins. The top level joins each to its input, and the stability bench opens the loops there.

## Using it

The project needs these tools, all present on the chip machine:

- `signoff`, the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on `signoff/pending`.
- ngspice 45 and the sky130A PDK in `$PDK_ROOT`.
- Magic, Netgen and KLayout, which signoff runs for DRC, LVS and extraction of the drawn pair.
- Python 3 with numpy, scipy, matplotlib, pytest and gdstk (`make deps` installs them from PyPI).

Two commands do all the set-up and the work on a fresh machine:

```
make tt      # the receiver's benches at the typical corner
make ci      # tables rebuilt and compared, the project's tests, signoff run on every configuration, the pending list
```

`make ci` is the test command that `.ci/run` calls. It rebuilds the gm/ID tables from ngspice into `build/tables` and compares them with the committed ones, draws the pair into `build/gds/tia_pair.gds`, runs `pytest`, runs `signoff run` whole on each configuration in `signoff/` (`receiver.toml` and `tia_pair.toml`), and prints `signoff/pending`.

On a clean clone of c4016c5 with an empty HOME, `.ci/run` took 77 min 50 s on the chip machine's 8 cores and exited 0: 608 tests passed, the receiver's sign-off ended SIGNOFF PASS (4096 s for its 65 spec items, 453 s for its 9 faults) and the pair's ended SIGNOFF PASS. The spec items took 4096 s against 2818 s for 57 items on a clean clone of 27381cc (57 min 7 s for the whole run then). The slow ramp and hold benches add 118 runs of about 40 s each, and they start last, since signoff starts runs in the order of the rows. The whole run on a clean clone of d6d5ca0, with the same benches, took 68 min 30 s. That is well over the 30 minutes aimed at. The two longest benches, the ramp with data and the step of the acquisition bench, take up to 15.5 and 15.3 min a corner in the CI run of 0e20c09 (from its run folders), against 9.7 and 8.9 min in the runs of 44ff389, because the high mode's devices raised the drawn pair's extracted netlist from 165 to 315 device instances (the shorts' 80 fingers and the sinks' 48; signoff extract of the GDS of db65239 and the netlist of that CI run). signoff starts the runs in the order of the rows, so both benches start only about a quarter of an hour into the receiver's sign-off.

Longer runs are make targets outside CI, with their last results above:

| Target | What it runs |
|---|---|
| `make crossings` | every bench at ss_cold and the three crossings of `signoff/crossings/receiver.toml` |
| `make mismatch` | the offset bench with 200 fixed-seed samples at tt and ss_cold |
| `make wiring` | the pair's extraction, the capacitance of tia_in, tia_out, rep_in and rep_out, and the current per cut of every current path |
| `make layout-plot` | `doc/tia_pair_layout.png` from the GDS |
| `make line` | the line synthesis against the extracted pair's Z_in at tt, end sections held to m of 0.9 or less |
| `make records` | PRBS31 sensitivity, bathtub and baseline wander through the model at tt and ss_hot, and the model against the noise bench at ss_hot |
| `make plots` | the datasheet's curves (`doc/datasheet_*.png`) from single bench runs, by `doc/plots.py`, with the rssi compliance deck of `signoff/datasheet/receiver.toml` |
| `make runs` | every bench at its rows' corners and samples into `build/runs`, then the datasheet's tables from those runs and the plots' runs, by `doc/tables.py` (run `make plots` first) |

## Layout of the tree

| Path | Contents |
|---|---|
| blocks/ | one subcircuit a file; `receiver.spice` wires the leaf blocks |
| benches/ | ngspice decks of the sign-off rows and of the project's own rows, the model's block decks in `benches/model/`, and the datasheet's rssi compliance deck |
| tools/ | measurements read by the benches' post steps (eye and errors, settling, loop gain, noise by source, the range flag's changes) and the line synthesis |
| model/ | the receiver model (`receiver.py`), its high mode, rssi and supply path (`modes.py`), its bench (`bench.py`) with the comparisons it prints (`agreement.py`), and the long records (`records.py`) |
| tables/ | gm/ID and delay tables and off currents, generated by `tables/gmid.py` at five corners (tt 27 C, ss at 85 and -40 C, ff at -40 and 85 C; L from 0.15 to 4 um; hvt pfet included) |
| layout/ | the gdstk script of the pair, its picture and its wiring report |
| signoff/ | `receiver.toml`, `tia_pair.toml`, their locked limits, the crossings' and the datasheet's configurations and `pending` |
| tests/ | pytest tests of the tools and the model, planted faults in `tests/faults/`, and the model's planted bugs in `tests/mutations/` |
| doc/ | the datasheet with its curves (drawn by `doc/plots.py`) and its tables (written by `doc/tables.py`), design review table, design failures and the layout picture |
