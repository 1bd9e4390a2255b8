cable-fern: 1.25 Gb/s photodiode receiver front end
===================================================

cable-fern turns the current of a 0.3 pF photodiode into a 100 ohm differential output
with a transimpedance of at least 63 dBohm and a bandwidth near 2 GHz. It runs from one
supply of 1.71 to 1.89 V over -40 to 85 C on SKY130 1.8 V devices, and has an active-high
power-down pin with a defined wake-up.

The photodiode drives an artificial transmission line of lumped coils and MIM capacitors
with bridged-coil (m-derived) end sections. The line is ended by the input impedance of a
shunt-feedback TIA and never by a resistor, so the photodiode's capacitance is carried
away from the amplifier input without adding noise. A replica TIA gives the differential
reference, a CML driver with 50 ohm back-termination drives the load, and a slow loop
removes the offset and the average photocurrent by sinking current at the TIA input. A
regulated supply feeds the photodiode's cathode (pdbias) and copies the photocurrent to the
signal-strength output (rssi). Above about 70 uA of average light the receiver enters a high
mode, in which a coarse sink takes the average current and a gain step lowers the
transimpedance by about 12 dB. The TIAs' open-loop gain steps down with it, so the line stays
terminated near its own impedance and the high mode's response is as flat as the low mode's. The main and replica TIAs are one drawn core (tia_pair); the
line, driver, offset loop, photodiode supply and bias are schematic.

::

   vdd --> pd_supply: pass device --> pdbias (100 pF), copy --> rssi
             |
   pdbias    |   line: coils and MIM capacitors (beside the core)
   PD ==in== L1||Cb1 --+-- L2 --+-- L3||Cb3 ==tia_in==+
   0.3 pF              C1       C2                C3  |         tia_pair (drawn)
                                                      +--> main TIA ----> tia_out --+
                                   rep_in (C_rep) -------> replica TIA -> rep_out --+
                                                                                    |
   pd --> bias (constant-gm, start-up, en/en_b) --> ib_drv, ib_loop, ib_pds     driver
                                                                              outp  outn --> 100 ohm
          offset_loop: senses outp/outn, fine and coarse sinks at tia_in, pedestal at rep_in,
                       range flag driving the gain step of both TIAs (high)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 60

   * - Pin
     - Type
     - Function
   * - in
     - analog input
     - photodiode anode; the cathode goes to pdbias, so photocurrent flows into the pin
   * - pdbias
     - analog output
     - photodiode cathode supply, filtered on chip and pulled to vdd in power-down. It
       sits 0.09 to 0.22 V under vdd with 2 to 500 uA of light at the sign-off corners and
       at vdd in the dark. With fast PMOS and slow NMOS at 85 C and 1.71 V it stays within
       25 mV of vdd up to 10 uA (see Signal strength)
   * - rssi
     - analog output
     - copy of the photodiode's average current (gain 1), sourced into a resistor to vss;
       see Signal strength for the resistor's range
   * - pd
     - digital input
     - power-down, active high, 1.8 V CMOS, static; high opens every supply path except
       the pdbias hold, which carries any photocurrent
   * - outp, outn
     - analog output
     - differential output, 50 ohm back-terminated to vdd on each side, common mode near
       vdd - 0.10 V; outp rises with photocurrent. Drive AC-coupled loads or a CML input
       terminated to vdd: in power-down both outputs sit at vdd, and a load terminated
       lower draws current through the 50 ohm back-termination
   * - vdd
     - supply
     - 1.71 to 1.89 V
   * - vss
     - ground
     - ground and substrate

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 13 13

   * - Mode
     - Entered
     - Left
     - Coarse sink
     - Gain step
   * - low
     - power-up, and whenever the range flag clears
     - the fine sink's drive passes its upper threshold
     - held at zero
     - open
   * - high
     - the fine sink's drive passes its upper threshold
     - the coarse sink's drive falls below its lower threshold
     - integrates
     - closed, input devices degenerated

Every figure of the specification is judged in the low mode at 10 uA of average
photocurrent. Power-down returns the receiver to the low mode. The thresholds act on the
two sinks' drives rather than on the light itself, so the flag sets near 72 uA and clears
near 45 uA of average light at tt (see Input range) and the hysteresis covers the shift of the
dark correction at a mode change. In the high mode the gain step (a resistor and switch
across Rf in both TIAs) lowers the transimpedance by about 12 dB, so a 1 mA peak-to-peak
signal stays within the driver's range. A sink then takes part of each TIA's load current
from its cascode node and a resistor degenerates its input devices, so the TIA's input
impedance, which ends the line, stays near the line's impedance instead of falling to a third
of it. The degeneration's shorts open over 3 to 5 us after the flag sets and close at once
when it clears.

Output loads
------------

Each output is back-terminated by 50 ohm to vdd and carries the CML stage's current. The
outputs take AC coupling or a CML input terminated to vdd. In power-down both outputs sit
at vdd through their 50 ohm loads, so a load terminated below vdd draws current through the
back-termination, which the power-down figure does not include. Every bench loads the
outputs with 100 ohm between them and 50 fF on each side.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.71
     - 1.8
     - 1.89
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - C
   * - Photodiode capacitance
     -
     - 0.3
     -
     - pF
   * - Average photocurrent, low mode (fine correction range)
     - 0
     - 10
     - 25
     - uA
   * - Average photocurrent, whole range (high mode from about 70 uA)
     - 0
     -
     - 500
     - uA
   * - Peak photocurrent on data
     -
     -
     - 1
     - mA
   * - rssi load resistor to vss, at 500 uA
     -
     - 1
     - 2
     - kohm
   * - Signal photocurrent, peak to peak, at 10 uA average
     -
     - 20
     -
     - uA
   * - Load, differential, with 50 fF on each output
     -
     - 100
     -
     - ohm
   * - Bit rate, NRZ
     -
     - 1.25
     -
     - Gb/s

Electrical characteristics
--------------------------

Minimum and maximum are over the five corners of the specification: tt (1.8 V, 27 C),
ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C), ff_hot (1.89 V, 85 C) and ff_cold
(1.89 V, -40 C), with poly and MIM at their high corner for ss and at their low corner for
ff. Every figure is from transistors with the drawn pair extracted (capacitance only) and
the other blocks as schematic. The table below is from the sign-off run of ``.ci/run`` on a
clean clone of c4016c5 (the CI run of c4016c5). Its figures equal those of single-bench runs of
every bench at its rows' corners on the work tree of 230c7a1 (the commands of ``make runs``,
called the runs of 230c7a1, from which later tables come unless they name another run),
except the power, the power-down current, the wake-up time and the burst recovery, which the
range flag's repair moved. A row
judged at one corner names it. The rows from
the rssi error down are judged across the input range with the light named in each.

.. generated by doc/tables.py: characteristics

.. list-table::
   :header-rows: 1
   :widths: 34 30 8 8 8 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
   * - Transimpedance, 50 MHz
     - into 100 ohm differential
     - 65.7
     - 68.1
     - 69.8
     - dBohm
   * - -3 dB bandwidth
     - 0.3 pF photodiode
     - 879
     - 1705
     - 1822
     - MHz
   * - Low cutoff (offset loop)
     - 10 uA average
     - 260
     - 409
     - 584
     - kHz
   * - Input-referred noise current
     - 10 kHz to 1 GHz, ss_hot
     -
     -
     - 178
     - nA rms
   * - Output offset after cancellation
     - 3 sigma about the mean, 30 samples
     - -2.6
     -
     - 2.4
     - mV
   * - Supply power
     - 1010 data at 1.25 Gb/s
     -
     - 22.9
     -
     - mW
   * - Supply current in power-down
     - pd high, dark, ff_hot
     -
     -
     - 0.0189
     - uA
   * - Wake-up time
     - pd release to offset within 10 mV of final
     - 0.4
     - 0.5
     - 1.4
     - us
   * - Phase margin, main TIA loop with the line
     - low mode
     - 95.5
     - 98.0
     - 99.7
     - deg
   * - Phase margin, replica TIA loop
     - low mode
     - 95.8
     - 96.5
     - 98.1
     - deg
   * - Phase margin, offset loop
     -
     - 86.7
     - 87.3
     - 88.2
     - deg
   * - Phase margin, main TIA loop
     - high mode, 500 uA
     - 112.3
     - 115.1
     - 128.1
     - deg
   * - Phase margin, replica TIA loop
     - high mode, 500 uA
     - 109.8
     - 110.7
     - 112.6
     - deg
   * - Phase margin, photodiode supply loop
     - 2 uA to 1 mA
     - 53.4
     - 57.9
     - 62.1
     - deg
   * - Vertical eye opening
     - PRBS7, 20 uA peak to peak
     -
     - 95.6
     -
     - %
   * - Bit errors, PRBS7
     - 20 uA peak to peak
     -
     - 0
     -
     -
   * - Bit errors, PRBS5
     - 20 uA peak to peak
     - 0
     - 0
     - 0
     -
   * - rssi error, share of 5 % of reading plus 0.2 uA
     - 0 to 500 uA, 1 kohm, sign-off corners (fails at low light with fast PMOS and slow NMOS, see Signal strength)
     - 0.0
     -
     - 20.9
     - %
   * - Supply rejection, 100 MHz
     - photodiode on pdbias, 10 uA
     - 29.3
     - 29.6
     - 30.6
     - dB
   * - Vertical eye opening with supply ripple
     - PRBS5, 20 mV peak to peak at 400 MHz, one PRBS5 period
     - 88.8
     - 94.5
     - 94.5
     - %
   * - Output offset
     - 0 to 500 uA, mode from power-up
     - -0.3
     -
     - 2.8
     - mV
   * - Low cutoff
     - 0 to 500 uA
     - 143
     -
     - 659
     - kHz
   * - Recovery after 5 us of 500 uA
     - within 10 mV
     - 0.25
     - 0.35
     - 0.69
     - us
   * - Highest TIA input voltage
     - PRBS7 from 0 to 1 mA
     - 0.94
     - 0.98
     - 1.05
     - V
   * - Least photodiode reverse bias
     - PRBS7 from 0 to 1 mA
     - 0.38
     - 0.56
     - 0.69
     - V

.. end of generated table

Over the specification's ranges, slow devices at 85 C with poly and MIM at their low corner
(ss_hot_poly_low, a crossing that every sign-off run also covers) give the lowest
transimpedance, 64.1 dBohm, and the highest noise, 208 nA on the noise deck that the model
bench runs there (runs of 230c7a1).

Signal strength
---------------

The photodiode supply regulates pdbias a little under vdd through a PMOS pass device, and
an equal PMOS copy, held at the pass device's drain voltage by a regulated cascode, sources
the same current into rssi. rssi is therefore the photodiode's average current (gain 1)
plus the supply's own error, and it needs a resistor (or a current input) to vss. The rssi
rows allow 5 % of the reading plus 0.2 uA. With 2 to 500 uA of light pdbias sits 0.09 to
0.22 V under vdd, and in the dark at vdd (single runs of the rssi bench at the five corners
and ss_hot_poly_low on the work tree of ee53a7d, extracted pair).

The allowance holds at the five corners and ss_hot_poly_low, not at every skew of the
devices. With fast PMOS and slow NMOS (the kit's fs models) at 85 C and 1.71 V, which no
sign-off corner covers, the supply cannot regulate pdbias at low light: pdbias stays within
25 mV of vdd up to 10 uA, and rssi into 1 kohm reads 2.72, 5.83 and 14.67 uA at 0, 2 and
10 uA, 13.6, 12.8 and 6.7 times the allowance. At 100 and 500 uA, and at the same skew at
1.89 V or at -40 and 27 C, rssi stays within the allowance, at most 74 % (1.89 V, 2 uA).
These are single runs of the rssi bench at that skew on the work tree of ee53a7d, extracted
pair.

.. image:: datasheet_rssi.png

rssi against the photocurrent into 1 kohm at the five corners (top), and its error as a
share of the allowance (bottom), from the plot runs of 230c7a1 (the rssi bench with the
photocurrent set at each point, no mismatch).

The copy holds its allowance at 500 uA while rssi stays below the compliance voltage in the
table, swept on the pin by the rssi_compliance deck at 500 uA (plot runs of 230c7a1, the sweep ending above vdd). A resistor
of up to 2 kohm therefore serves the whole 500 uA range at every corner, and a larger one a
smaller range, as long as the current times the resistor stays under the figure below.

.. generated by doc/tables.py: compliance

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - rssi compliance at 500 uA, V
     - 1.65
     - 1.55
     - 1.55
     - 1.70
     - 1.70

.. end of generated table

Supply rejection
----------------

The photodiode's cathode and C_rep both return to pdbias, so supply noise that passes the
photodiode supply reaches the main and replica inputs alike and largely cancels in the
differential output. The 100 pF on pdbias filters the rest above a few MHz.

The eye with 20 mV peak to peak at 400 MHz on vdd (Electrical characteristics) is judged
over one PRBS5 period. The ripple runs 9.92 cycles a period, so that period meets one phase
of the ripple against the pattern, and other periods meet other phases.

.. image:: datasheet_psrr.png

Rejection of vdd at the differential output with 10 uA on the photodiode, psrr bench at the
five corners, from the plot runs of 230c7a1.

Input range and overload
------------------------

Up to 25 uA the fine sink alone cancels the average light in the low mode. Above its upper
threshold the range flag sets, the coarse sink takes the average current and the gain step
closes. The flag clears once the coarse drive falls below its lower threshold.

.. image:: datasheet_ramp.png

The range flag (top) and the differential output (bottom) as the light ramps from 20 to
150 uA and back at 3.25 uA/us, with no data, at tt, from the plot run of a5157f9. It sets at
71.7 uA and clears at 44.7 uA there. The set and clear currents include the offset loop's lag
on this ramp. Each mode change moves the output for a few hundred nanoseconds while the loop
settles again.

The flag changes once as the light crosses a threshold and then holds. At a set the coarse
sink starts at the drive that the light needs there, and it is held while the fine sink comes
down to its pin, so the clear threshold stays one hysteresis away. Light that drifts at 1 uA/us
to either threshold and is then held for 40 us, from 0.5 uA back across it to 2 uA past it,
leaves the flag unchanged at every corner and at 1.89 V and -40 C, and at the set over 10
mismatch samples at tt and -40 C (hold bench, the sign-off run of ``.ci/run`` on a clean clone
of c4016c5).

.. image:: datasheet_overload.png

PRBS7 eye from 0 to 1 mA at tt, overload bench, from the plot runs of 230c7a1. The bench starts in the
high mode, so it shows the steady state and not the approach to it.

High-mode response
------------------

.. image:: datasheet_modes.png

|Zt| at tt in the low mode at 10 uA and in the high mode at 100 and 500 uA, ac_high bench
with the range flag held (plot runs of 230c7a1). In the high mode the TIAs' open-loop gain
steps down with Rf, so the line stays terminated near its own impedance and the response
does not peak.

.. list-table::
   :header-rows: 1
   :widths: 34 30 9 9 9 9

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
   * - Transimpedance, 50 MHz
     - high mode, 100 and 500 uA
     - 51.7
     - 55.9
     - 58.2
     - dBohm
   * - Step from the low mode
     - 50 MHz, low mode at 10 uA
     - 11.5
     - 12.2
     - 13.1
     - dB
   * - Peaking above the 50 MHz value
     - high mode, 100 and 500 uA
     - 0
     - 0
     - 0.82
     - dB
   * - -3 dB bandwidth
     - high mode, 100 and 500 uA
     - 790
     - 1807
     -
     - MHz
   * - Vertical eye opening
     - PRBS7, 100 uA peak to peak about 150 and 500 uA
     - 90.4
     - 97.1
     -
     - %

Minimum, typical and maximum are over the five corners and ss_hot_poly_low, extracted, runs
of 230c7a1. Typical is tt at 100 uA, and for the eye at 150 uA.

Strong light
------------

The input is held safe from the first instant of strong light. In power-down the input
clamp carries the photocurrent and pdbias stays near vdd. At release the TIAs' headers and
input clamps switch together only once the TIAs' cascode gate is up, and the photodiode
supply's hold lets go only once the supply's bias is up. Until the range flag sets, a
diode-connected guard across each Rf carries the light that the sinks have not yet taken,
so tia_in stays at the gain node's floor plus one VGS. The guard is off in normal
operation.

The figures below are from the acquisition benches, in which the photodiode has its
junction (a diode with is = 1 pA and n = 1.2), so that light the receiver cannot take
forward-biases it. Each record covers power-down, the release of pd and the acquisition,
or the low mode at 10 uA and a step to PRBS7 of 0 to 1 mA. Minimum, typical and maximum
are over the five corners and ss_hot_poly_low (extracted, the sign-off run of ``.ci/run`` on a
clean clone of c4016c5).

.. list-table::
   :header-rows: 1
   :widths: 34 30 9 9 9 9

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
   * - Highest tia_in voltage
     - power-down and wake-up, 500 uA present
     - 0.88
     - 0.95
     - 1.04
     - V
   * - Highest tia_in voltage
     - power-down and wake-up, 1 mA present
     - 0.94
     - 1.02
     - 1.14
     - V
   * - Least photodiode reverse bias
     - power-down and wake-up, 500 uA or 1 mA present
     - 0.32
     - 0.52
     -
     - V
   * - Release to output within 10 mV
     - 500 uA present
     - 1.2
     - 1.9
     - 6.2
     - us
   * - Highest tia_in voltage
     - step from 10 uA to PRBS7 of 0 to 1 mA
     - 0.98
     - 1.02
     - 1.12
     - V
   * - Least photodiode reverse bias
     - same step
     - 0.30
     - 0.45
     -
     - V
   * - Bit errors
     - same step, PRBS7 period from 5.08 us on
     -
     - 0
     - 0
     -
   * - Range flag changes
     - 20 uA pp PRBS7 on a 10 uA/us ramp from 20 to 105 to 12 uA
     - 2
     - 2
     - 2
     -
   * - Output disturbance at a mode change
     - same ramp, mean over one PRBS7 period back within 10 mV
     - 0.12
     - 0.14 (set), 0.27 (clear)
     - 0.48
     - us
   * - Range flag changes
     - no data, 3.25 uA/us ramp from 20 to 150 to 20 uA
     - 2
     - 2
     - 2
     -
   * - Range flag changes
     - no data, light drifted at 1 uA/us to either threshold, then held 40 us from 0.5 uA
       before it to 2 uA past it
     - 0
     - 0
     - 0
     -

With 1 mA of DC light, past the 0.5 mA range, the output stays railed near +0.1 V, so the
settling is given at 500 uA only. After the step the bits are error-free from the second
PRBS7 period on at every corner. At a mode change the data stays on the outputs, but the
mean of outp - outn moves to about -50 to -70 mV at a set and +45 to +60 mV at a clear for
the disturbance time above. A fixed decision threshold at 0 V would lose bits while it
lasts: 20 uA pp of data is about 50 mV pp at the output in the low mode. The bench counts
no errors, so this is an estimate from the amplitudes.

Model against the transistors
-----------------------------

The model (model/receiver.py, with the high mode, rssi and supply path in model/modes.py)
takes its parameters from block simulations at each corner, made by the model bench
(``model/bench.py``). Each block is simulated alone or in place with its loops opened at AC:
the line's MIM capacitors and one coil, the TIA pair's two-port in each mode, the driver's
gain and input, the offset loop's transconductance, port admittances and port noise at 10,
100 and 500 uA, the photodiode supply's copy and its path from vdd, and what vdd and pdbias
drive into the pair's pins. Every fit records its largest error over its band, and the bench
refuses a record whose fit misses by more than 5 % (2 % for the noise tables), whose values
are negative where they cannot be, or whose offset loop has positive feedback. The bench then
runs the receiver's own ac and noise decks in its own folder and compares.

Four rows hold the model to the transistors at every corner: the -3 dB bandwidth within
10 % (the specification's), the largest difference of the transimpedance's magnitude from 1 MHz to 1.5 GHz within 1 dB,
the low cutoff within 10 %, and the input-referred noise within 10 % at ss_hot. The table
below is from the model bench in the runs of 230c7a1 (model against the extracted pair).

In the high mode the degenerated input devices give the pair's transconductance a lead,
(1 + s/w_z)/(1 + s/w_p), which the bench fits where a single pole misses by more than 2 %.
The bench also runs the high-mode ac deck at 100 and 500 uA and prints the largest |Zt|
difference between the model and that curve from 1 MHz to 1.5 GHz: 0.13 to 0.58 dB over the
six corners (0.31 dB at tt, 0.58 dB at ss_hot and 500 uA, same runs). No row gates it.

.. generated by doc/tables.py: model

.. list-table::
   :header-rows: 1
   :widths: 16 11 11 11 11 11 11 11 11

   * - Corner
     - Bandwidth, transistors, MHz
     - Bandwidth, model, MHz
     - Difference, %
     - Zt, transistors, dBohm
     - Zt, model, dBohm
     - Largest Zt difference to 1.5 GHz, dB
     - Low cutoff, transistors, kHz
     - Low cutoff, model, kHz
   * - tt
     - 1705
     - 1701
     - 0.24
     - 68.09
     - 67.92
     - 0.21
     - 409
     - 401
   * - ss_hot
     - 879
     - 880
     - 0.07
     - 68.10
     - 67.79
     - 0.33
     - 260
     - 251
   * - ss_cold
     - 1634
     - 1634
     - 0.05
     - 69.77
     - 69.57
     - 0.20
     - 345
     - 338
   * - ff_hot
     - 1774
     - 1763
     - 0.62
     - 65.66
     - 65.55
     - 0.22
     - 469
     - 463
   * - ff_cold
     - 1822
     - 1814
     - 0.40
     - 67.04
     - 66.97
     - 0.14
     - 584
     - 579
   * - ss_hot_poly_low
     - 1739
     - 1736
     - 0.16
     - 64.10
     - 63.80
     - 0.32
     - 406
     - 393

.. end of generated table

The model's signal-strength, supply-rejection and high-mode figures beside the rssi, psrr
and range benches at the same corner, in the same runs:

.. generated by doc/tables.py: second_phase

.. list-table::
   :header-rows: 1
   :widths: 14 11 11 11 11 11 11 11 11

   * - Corner
     - rssi error at 10 uA, model, uA
     - same, rssi bench
     - rssi error at 500 uA, model, uA
     - same, rssi bench
     - Rejection at 100 MHz, model, dB
     - same, psrr bench
     - Rejection at 400 MHz, model, dB
     - same, psrr bench
   * - tt
     - 0.02
     - 0.02
     - -1.64
     - -1.64
     - 29.9
     - 29.6
     - 18.1
     - 17.9
   * - ss_hot
     - 0.04
     - 0.04
     - -1.75
     - -1.75
     - 30.0
     - 29.6
     - 19.0
     - 18.6
   * - ss_cold
     - -0.03
     - -0.03
     - -3.04
     - -3.04
     - 29.7
     - 29.3
     - 17.8
     - 17.5
   * - ff_hot
     - 0.14
     - 0.14
     - -0.42
     - -0.42
     - 30.7
     - 30.6
     - 19.2
     - 19.1
   * - ff_cold
     - 0.01
     - 0.01
     - -1.72
     - -1.72
     - 30.8
     - 30.6
     - 18.8
     - 18.7
   * - ss_hot_poly_low
     - 0.02
     - 0.02
     - -2.30
     - -2.30
     - 31.6
     - 31.2
     - 20.0
     - 19.7

.. end of generated table

.. generated by doc/tables.py: high_mode

.. list-table::
   :header-rows: 1
   :widths: 14 9 9 9 9 9 9 9 9 9 9

   * - Corner
     - Zt at 100 uA, model, dBohm
     - same, range bench
     - Low cutoff, model, kHz
     - same, range bench
     - Bandwidth, model, MHz
     - Zt at 500 uA, model, dBohm
     - same, range bench
     - Low cutoff, model, kHz
     - same, range bench
     - Bandwidth, model, MHz
   * - tt
     - 55.6
     - 55.9
     - 381
     - 392
     - 1836
     - 55.4
     - 55.6
     - 400
     - 411
     - 1828
   * - ss_hot
     - 55.7
     - 56.3
     - 268
     - 283
     - 848
     - 54.6
     - 55.2
     - 135
     - 143
     - 1735
   * - ss_cold
     - 58.4
     - 58.2
     - 428
     - 422
     - 1795
     - 58.2
     - 58.1
     - 475
     - 469
     - 1776
   * - ff_hot
     - 53.1
     - 53.1
     - 355
     - 357
     - 1881
     - 52.6
     - 52.6
     - 320
     - 322
     - 1872
   * - ff_cold
     - 54.6
     - 54.5
     - 523
     - 520
     - 1903
     - 54.5
     - 54.5
     - 611
     - 608
     - 1901
   * - ss_hot_poly_low
     - 52.1
     - 52.2
     - 352
     - 354
     - 1875
     - 51.6
     - 51.7
     - 306
     - 309
     - 1861

.. end of generated table

The range bench sweeps to 1 GHz only, so it gives no high-mode bandwidth to set beside the
model's. The model's rssi error equals the bench's within 0.01 uA at every corner and
current, and its supply rejection lies within 0.4 dB of the bench's at 100 and 400 MHz.
The model reads the high mode's transimpedance 0.1 to 0.8 dB under the range bench and its
low cutoff 1 to 7 % under it. No bench measures the high mode's response above 1 GHz, so
the model's high-mode bandwidth is not compared with the transistors.

Sensitivity and long records through the model
----------------------------------------------

The model's sensitivity is the optical modulation amplitude that gives a BER of 1e-12 with
Gaussian noise on both levels, 2 Q i_n with Q = 7.03. Signal and noise both pass a
fourth-order Bessel decision filter with its -3 dB edge at 0.75 times the bit rate
(937.5 MHz), and the output noise is integrated to 20 GHz and referred through the
filtered 50 MHz transimpedance. The filter's noise bandwidth is 0.98 GHz, so the filtered
noise (168.5 nA at tt, model bench in the runs of 230c7a1) sits close to the noise
integrated to 1 GHz without it (171.2 nA),
and the receiver's response beyond 1 GHz adds little. Over the six corners of the model
bench (runs of 230c7a1) the noise-only sensitivity runs from 1.98 uA OMA at ss_cold to
2.89 uA at ss_hot_poly_low, 2.37 uA at tt.

``make records`` runs the model bench at tt and ss_hot and the noise bench at ss_hot
(``signoff sim``, one bench at one corner at a time, on the work tree of a8618df, before
the protection against strong light; not run again since), then
passes 2^20 bits of PRBS31 (x^31 + x^28 + 1, seeded with all ones) at 1.25 Gb/s with
100 ps edges through the model's transimpedance and the same decision filter
(``model/records.py``). The bit error rate at each sampling phase is the mean over the bits
of the Gaussian tail beyond each bit's distance from the 0 V threshold, with the model's
filtered rms noise at the output.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 10

   * - Figure
     - tt
     - ss_hot
     - Unit
   * - Sensitivity from noise alone, OMA
     - 2.38
     - 2.46
     - uA
   * - Sensitivity on PRBS31 with ISI and wander, OMA
     - 3.71
     - 4.45
     - uA
   * - Same, OMA at 0.85 A/W
     - -23.6
     - -22.8
     - dBm
   * - Same, average power, extinction ratio 9 dB
     - -25.5
     - -24.7
     - dBm
   * - Penalty of the pattern
     - 1.92
     - 2.58
     - dB
   * - Bathtub width at BER 1e-12, 20 uA peak to peak
     - 0.67
     - 0.65
     - UI
   * - Baseline wander, peak to peak, share of the eye
     - 28.5
     - 26.8
     - %
   * - Droop of a 31-bit run at the model's low cutoff
     - 6.1
     - 3.9
     - %
   * - Noise, model against the noise bench
     -
     - 178.6 and 177.6
     - nA

PRBS31 costs 1.9 dB against the noise-only sensitivity at tt and 2.6 dB at ss_hot, and most
of it comes from the baseline wander of the 250 to 400 kHz low cutoff. Line codes with
bounded running disparity (8b/10b) see far less wander, and the PRBS7 eye at tt is 97 %
open on transistors. A lower cutoff would need a larger integrator capacitor and would
lengthen the wake-up, which the specification bounds at 10 us. The specification judges
neither PRBS31 nor sensitivity, so these figures gate nothing.

Power-down and wake-up
----------------------

With pd high every branch from vdd to vss is open except the pdbias hold, which carries
any photocurrent. The TIA pair's loads and cascode bias
string are opened by hvt PMOS headers, both TIA inputs and both gain nodes are clamped to
vss on the headers' own gate, the driver's tails and pre-stage have footers, the offset
loop's integrator is shorted to vss (zero correction), and the bias core and its start-up
branch are off. Photocurrent that arrives in power-down flows into the 4 um input clamp,
and a 60 um hvt switch holds pdbias near vdd, so the photodiode stays reverse-biased with up
to 1 mA of light (see Strong light). In the dark the supply current is 0.019 uA at ff_hot
(extracted, the CI run of c4016c5). Light present in power-down draws its photocurrent from
vdd on top of that, through the hold and the photodiode into the input clamp: 10.019 uA at
ff_hot with 10 uA of light (extracted, single run of a copy of the sleep bench with 10 uA of
light on the work tree of ee53a7d).

When pd falls the bias restarts and the TIAs' cascode gate charges. The headers and the
input clamps switch together once that gate is up, so the TIAs take the input from the
clamps, and the photodiode supply's hold lets go once the supply's bias is up. The offset
loop's start-up boost brings its mirror gate to its level and the loop integrates from
zero correction to the average photocurrent. The wake-up time runs from the release of pd
with 10 uA of average photocurrent until the output offset stays within 10 mV of its final
value: 0.54 us at tt and 1.41 us at ss_hot, the worst corner (extracted, the CI run of
c4016c5), against the specification's 10 us.

Connecting the photodiode and the line
--------------------------------------

The photodiode's cathode goes to pdbias and its anode to in. The line between in and tia_in
is part of the macro's netlist and is placed beside the drawn core. Its values come from
a numerical synthesis against the extracted pair's input impedance with its gain step at
tt, which gives a flat response within 0.41 dB and 38 ps of group delay to 1 GHz (``make
line``, the synthesis's own figure, as recorded in the line's netlist). The synthesis holds
both end sections to m of 0.9 or less against the line's bandwidth, so that each bridge puts
a real attenuation pole above the band.

.. list-table::
   :header-rows: 1
   :widths: 15 25 15 45

   * - Element
     - Between
     - Value
     - Note
   * - L1, Cb1
     - in and n1
     - 17.9 nH, 115 fF
     - bridged coil, photodiode end (m = 0.82), attenuation pole at 3.5 GHz
   * - C1
     - n1 and vss
     - 85 fF
     - MIM
   * - L2
     - n1 and n2
     - 5.0 nH
     - middle section
   * - C2
     - n2 and vss
     - 96 fF
     - MIM
   * - L3, Cb3
     - n2 and tia_in
     - 17.9 nH, 89 fF
     - bridged coil, TIA end (m = 0.87), attenuation pole at 4.0 GHz
   * - C3
     - tia_in and vss
     - 6 fF
     - MIM, trims the TIA end

Every coil is designed as a lumped spiral with a Q of 8 at 1 GHz and 10 fF of winding
capacitance at each end, and the model and every bench assume exactly that. A coil of
lower Q adds thermal noise (the coils give 31 nA of the model's 179 nA at ss_hot, model
bench in the runs of 230c7a1) and damps the line. The MIM values include the kit's area and edge capacitance. No coil and no
line capacitor is drawn in the core.

Curves
------

Each curve is drawn by ``doc/plots.py`` from the runs of ``make plots`` (``signoff sim``,
one bench at one corner at a time, with the drawn pair extracted, on the work tree of
230c7a1), called the plot runs of 230c7a1 here and above. The model's curves use the
parameter record of the model bench in the same runs.

.. image:: datasheet_zt.png

Transimpedance against frequency at the five corners: transistors with the extracted pair
(solid) and the model at the same corner (dashed).

.. image:: datasheet_noise.png

Input-referred noise current density at ss_hot, noise bench on transistors (solid) and
model (dashed). Above 30 MHz the two agree within 0.5 % and above 1 MHz within 1.2 %, up to
1 GHz.
Below about 500 kHz the model's density falls well under the bench's, because the model
holds no noise of the offset loop's error amplifier as it acts around the loop, only the
sink's noise measured in place. That part matters only near and below the low cutoff,
where the transimpedance falls away, and the integrated figures differ by 0.30 % (model
bench at ss_hot in the runs of 230c7a1).

.. image:: datasheet_eye.png

PRBS7 eye at 1.25 Gb/s and tt, 20 uA peak to peak about 10 uA.

.. image:: datasheet_wakeup.png

Wake-up at tt after pd falls, with 10 uA of average photocurrent.

.. image:: datasheet_zin.png

Input impedance of the TIA pair with the driver as its load, the tia_pair bench.

.. image:: tia_pair_layout.png

The drawn core, 78.4 x 69.7 um.
