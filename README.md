# cable-fern

cable-fern is a 1.25 Gb/s photodiode receiver front end on SKY130, built as a hard macro. It turns the current of a 0.3 pF photodiode into a 100 ohm differential output at 63 dBohm or more, runs from 1.71 to 1.89 V over -40 to 85 C, and has an active-high power-down pin with a defined wake-up. Its input is an artificial transmission line of lumped coils with m-derived (bridged-coil) end sections, ended by the input of a shunt-feedback TIA and never by a resistor.

```
 vdd                     line (coils and MIM capacitors, outside the core)
  |      +--------+     +--------+     +--------+
 PD ==in=| L1||Cb1|--+--|   L2   |--+--| L3||Cb3|==tia_in==+
 0.3 pF  +--------+  C1 +--------+  C2 +--------+    C3    |            tia_pair (core)
                                                           +-- main TIA -----> tia_out --+
                                            rep_in (C_rep) --- replica TIA --> rep_out --+
                                                                                          |
   pd --> bias (constant-gm, start-up, en/en_b) --> ib_drv, ib_loop                  driver
                                                                                    outp  outn --> 100 ohm
          offset_loop <-- senses outp/outn, sinks current at tia_in, pedestal at rep_in
```

## Results

Every figure below is from the schematic (no block is drawn yet), in the whole sign-off run that `.ci/run` made on a clean clone of commit e072554 (`signoff run signoff/receiver.toml`, table in `build/signoff/receiver/spec/table.md`). Besides the five corners of the specification, every row without its own corner list also runs at ss_hot_poly_low (ss, 1.71 V, 85 C, poly and MIM at their low corner), a crossing of the specification's ranges.

| Row | Limit | tt | Worst | Source |
|---|---|---|---|---|
| Transimpedance | >= 63 dBohm | 69.4 dBohm | 64.9 dBohm (ss_hot_poly_low), 66.6 dBohm (ff_hot) | schematic |
| -3 dB bandwidth | >= 600 MHz | 1967 MHz | 1797 MHz (ss_hot) | schematic |
| Low cutoff | <= 1000 kHz | 472 kHz | 669 kHz (ff_cold) | schematic |
| Input noise, 10 kHz to 1 GHz | <= 350 nA | | 176 nA (ss_hot) | schematic |
| Output offset, 3 sigma of 30 samples | within 10 mV | | 3.9 mV (ss_cold) | schematic |
| Supply power | <= 29 mW | 26.5 mW | | schematic |
| Power-down current | <= 5 uA | | 0.004 uA (ff_hot) | schematic |
| Wake-up | <= 10 us | 2.0 us | 2.9 us (ss_cold) | schematic |
| PRBS7 errors, 1.25 Gb/s | 0 | 0 | | schematic |
| PRBS5 errors | 0 | 0 | 0 at every corner | schematic |
| Phase margin, main TIA with line | >= 45 deg | 97.4 deg | 95.0 deg (ff_cold) | schematic |
| Phase margin, replica TIA | >= 45 deg | 94.5 deg | 93.2 deg (ff_cold) | schematic |
| Phase margin, offset loop | >= 45 deg | 87.1 deg | 86.5 deg (ff_cold) | schematic |
| Bias start-up, 1 and 100 us ramps | <= 5 us | 0 us | 0 us | schematic |
| Model bandwidth agreement | <= 10 % | not built | | pending |
| Eye opening, PRBS7 (stretch) | >= 60 % | 96.5 % | | schematic |

The start-up time reads 0 because the core current is already within 2 % of its final value when vdd passes 95 %. The plan's power target of 25 mW at tt is missed by 1.5 mW; the locked row of 29 mW is met.

The project's own rows in the same run:

| Row | Limit | Worst | Source |
|---|---|---|---|
| vdd less the TIA gain node | >= 250 mV | 883 mV (ss_cold) | schematic |
| VDS - VDSAT of the TIA input devices and cascodes | >= 50 mV | 85 mV (ss_hot_poly_low) | schematic |
| Spread of Z_in, 50 MHz to 1 GHz | <= 15 % | 5.5 % (ss_hot) | schematic |
| Power-down current of the pair | <= 2 uA | 0.002 uA (ff_hot) | schematic |
| Offset at 0 and 25 uA, no mismatch | within 10 mV | 0.48 mV (ss_cold, 25 uA) | schematic |
| Low cutoff at 0 and 25 uA | <= 1000 kHz | 734 kHz (ff_cold, 25 uA) | schematic |
| Offset at 0 and 25 uA, 3 sigma of 30 samples | within 10 mV | 4.2 mV (ss_cold, 25 uA) | schematic |
| Start-up branch current once running | <= 0.25 uA | 0 uA | schematic |

The noise bench also splits its total by source. At ss_hot (same run, `build/signoff/receiver/spec/noise/ss_hot/post.log`) the shares are: Rf main 71 nA, Rf replica 81 nA, main amplifier 81 nA, replica amplifier 61 nA, sinks 64 nA, driver 54 nA, coils 29 nA, loads 26 nA, offset loop 19 nA, bias 18 nA.

## Blocks

Block currents at tt are from the schematic in single runs made while designing: the pair's from the tia_pair bench (`signoff sim signoff/receiver.toml tia_pair --corner tt`), the others from each block's own scratch deck, and the total from the power row above.

| Block | File | Function | Current at tt |
|---|---|---|---|
| coil | blocks/coil.spice | L with series R for Q = 8 at 1 GHz, 10 fF winding capacitance at each end | 0 |
| line | blocks/line.spice | three coils (two bridged), three MIM shunt capacitors | 0 |
| tia_pair | blocks/tia_pair.spice | main and replica TIA: cascoded nfet_01v8_lvt common source, 300 ohm poly load, Rf 2 kohm with Cf 20 fF, hvt headers, input and gain-node clamps | 6.3 mA |
| driver | blocks/driver.spice | pseudo-differential lvt pre-stage (gain 3.1) and CML stage with 50 ohm loads (gain 0.55) | 7.9 mA |
| offset_loop | blocks/offset_loop.spice | NMOS-input folded-cascode error amplifier, 4.6 pF gm-C integrator, degenerated sink at tia_in (up to 45 uA), 10 uA pedestal at rep_in | 0.03 mA |
| bias | blocks/bias.spice | constant-gm core with start-up, pd buffers for en and en_b, ib_drv (100 uA) and ib_loop (10 uA) | 0.16 mA |
| receiver | blocks/receiver.spice | top level | 14.7 mA |

Notes on the architecture as built:

- The TIA sets its own current through its load resistor (about 3 mA a copy, 6.3 mA for the pair in the tia_pair bench at tt), and its cascode bias string is internal and gated. The bias block therefore has no ib_tia output.
- The TIA outputs sit at one lvt VGS (0.78 V at tt, schematic, offset_range bench in `make tt`). The driver's pre-stage is two lvt common-source devices whose gates sit at that level, so each carries a fixed fraction of the TIA input device's current, and their joined sources reach ground through the power-down footer. A PMOS-input pre-stage was dropped because pfet_01v8_lvt at its minimum L of 0.35 um has an fT near 3 GHz at gm/ID 10 (tables/gmid.md).
- The error amplifier is an NMOS-input folded cascode whose input range reaches vdd, so no resistor divider hangs from the outputs.
- The line was synthesized numerically against the pair's simulated Z_in(f) (`make line`). Z_in is 252 ohm in parallel with about 130 fF at tt, flat within 3 % to 1 GHz (schematic, tia_pair bench in the sign-off run of e072554; the 130 fF from a scratch run of the pair while designing), so the line's middle section sits at 244 ohm rather than in the 150 to 200 ohm range first aimed at.
- The power-down clamps of the pair close on a local copy of en's complement, one buffer after en_b has opened the headers.
- `tia_fb` and `rep_fb` are the pair's feedback pins. The top level joins each to its input, and the stability bench opens the loops there.

## Using it

The project needs these tools, all present on the chip machine:

- `signoff`, the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on `signoff/pending`.
- ngspice 45 and the sky130A PDK in `$PDK_ROOT`.
- Python 3 with numpy, scipy, matplotlib and pytest (`make deps` installs them from PyPI).

Two commands do all the set-up and the work on a fresh machine:

```
make tt      # the receiver's benches at the typical corner
make ci      # tables rebuilt and compared, the project's tests, signoff run on every configuration, the pending list
```

`make ci` is the test command that `.ci/run` calls. It rebuilds the gm/ID tables from ngspice into `build/tables` and compares them with the committed ones, runs `pytest`, runs `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the tree

| Path | Contents |
|---|---|
| blocks/ | one subcircuit a file; `receiver.spice` wires the leaf blocks |
| benches/ | ngspice decks of the sign-off rows and of the project's own rows |
| tools/ | measurements read by the benches' post steps (eye and errors, settling, loop gain, noise by source) and the line synthesis |
| tables/ | gm/ID and delay tables, generated by `tables/gmid.py` (tt at 27 C, ss at 85 C, ff at -40 C; L from 0.15 to 4 um) |
| signoff/ | `receiver.toml`, the locked `receiver.limits.toml` and `pending` |
| tests/ | pytest tests of the tools, and planted faults in `tests/faults/` |
| doc/ | design review table and design failures |
