jolt-trickle datasheet
======================

jolt-trickle is an 8-bit pulse-width DAC on IHP SG13G2 (sg13_lv devices) that sets
the detection threshold of an always-on wake-up receiver. It drives a 100 fF comparator
input with 400 mV nominal full scale (1.5625 mV LSB) from a 1.08 to 1.32 V supply
between 0 and 70 C, and draws under 1.2 uW in fast mode and 0.7 uW in slow mode at
1.2 V and 27 C.

The conversion is done in time. A current-starved five-stage ring oscillator sets the
slot, one ring period, and an eight-stage ripple divider counts 256 slots to a frame.
The rate multiplier turns on bit k of the code in 2^k slots spread evenly over the
frame, with the fastest divider stage on the MSB, so code c steers the 100 nA
reference into a 4 MOhm rhigh load for c slots of every frame. A two-section rhigh and
cap_cmim filter averages the pulses. The code register loads a written code only in
the frame's terminal slot, which no code turns on, so no frame ever runs a mix of two
codes.

Block diagram
-------------

::

   IREF ─► jt_mirror ──S──► jt_switch ──P──► jt_load (R_L) ──► jt_filter ──► VOUT
     │        │ VCASC          ▲   └── dump cascode ──► VSS        ▲ RUN
     └──► jt_bias ─VRP/VRN─► jt_ring ─CLK─► jt_divider ─Q[7:0]─► jt_decode ─PULSE─┘
              └── VLP/VLN ─────────┴───────────┘                 │  ▲ CODE[7:0]
                                                    FRAME, LOAD ─┴──┴─ jt_code_reg ◄─ WE, DIN[7:0]

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - block
     - function
   * - jt_mirror
     - 1:1 cascoded PMOS mirror of IREF, with a copy of the switch in its reference branch
   * - jt_bias
     - cascode bias, the ring's and the logic's starving currents from a Widlar cell whose
       resistor is rhigh of the filter's width, speed select
   * - jt_ring
     - five starved stages, one a NAND with the enable, and a starved taper to CLK
   * - jt_divider
     - eight starved toggle flip-flops in a ripple chain, Q7 the fastest
   * - jt_decode
     - rate-multiplier terms, NOR, taper and the full-strength pulse flip-flop on CLK's
       falling edge; FRAME (the terminal slot) and LOAD (its second half)
   * - jt_switch
     - make-before-break PMOS switch pair with one cascode a branch, load and dump
   * - jt_load
     - R_L, 4 MOhm of rhigh
   * - jt_filter
     - two RC sections, speed switches and two hold switches
   * - jt_code_reg
     - holding register, pending flag and code register in SystemVerilog, sg13g2_stdcell,
       20 flip-flops

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - pin
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - IREF
     - input
     - 100 nA drawn out of the pin by the reference source; the pin sits about 0.5 V
       below VDD
   * - EN
     - input
     - 1 runs, 0 holds
   * - SLOW
     - input
     - 0 fast mode, 1 slow mode
   * - RST_N
     - input
     - resets the divider and the code register, active low
   * - WE, DIN[7:0]
     - input
     - host write, DIN taken on the rising edge of WE
   * - BUSY
     - output
     - a written code waits for its frame boundary
   * - FRAME
     - output
     - high during the terminal slot of each frame
   * - VOUT
     - output
     - threshold voltage into 100 fF

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 10 6 8 76

   * - mode
     - EN
     - SLOW
     - behaviour
   * - fast
     - 1
     - 0
     - slot 0.71 us and frame 181 us at tt; the filter's time constants 0.26 and 0.10 ms
   * - slow
     - 1
     - 1
     - starving current divided by four and filter resistance multiplied by four: slot
       3.15 us and frame 806 us at tt
   * - hold
     - 0
     - x
     - the ring stops at a frame boundary, both hold switches open so that C2 alone
       holds VOUT, and the divider keeps its state

The slot and frame figures are transistor figures of the CI run named under Results
(command logs of frame_fast and power at tt: frames of 180.6 and 806.1 us). The time
constants are the model's, from the filter fit of the model bench at tt in the same
run (R_a = 4.01 MOhm, C1 = 34.5 pF, R2 = 20.0 MOhm, C2 = 8.9 pF).

Code write
~~~~~~~~~~

A write stores DIN in the holding register and sets BUSY. FRAME's rising edge samples
the flag, and LOAD, half a slot later, copies the holding register into the code
register and clears BUSY. A code therefore takes effect from the next frame boundary,
at most one frame and one slot after the write. The host writes only while BUSY is
low; a second write before the boundary replaces the first.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - host timing (constraints of the stock flow)
     - value
     - unit
   * - WE period, least
     - 50
     - ns
   * - DIN set-up before WE rises
     - 25
     - ns
   * - DIN hold after WE rises
     - 2
     - ns
   * - BUSY valid after WE rises
     - 25
     - ns
   * - CODE, RUN and CONNECT settled after LOAD
     - a quarter slot
     -

EN's fall is taken at the next LOAD, so the ring stops and the filter is cut off after
a whole frame; EN's rise starts the ring at once, and the filter reconnects at the
first LOAD. An enable shorter than its first frame is not retimed and stops the ring
at once.

Hold
~~~~

With EN low the ring stops, both hold switches open so that C2 alone keeps VOUT, and the
switched current goes to the dump branch. The bias, the logic's starving current and the
reference branch stay on, so the divider and the pulse flip-flop keep their state and the
ring starts again at once when EN rises (design review, DR11). The supply current in hold
includes the 100 nA reference and its mirrored copy in the dump branch; the hold bench
measures it whole and does not split it by branch.

The longest hold is 5 ms. The hold bench (benches/hold.sp) runs jt_dac at code 128 in
fast mode to its level, lets EN fall an eighth of a slot after a clock edge that dumps the
current, and holds for 5 ms at tt and ff_hot, where leakage is largest. Its rows under
Results give the drift of VOUT from four slots after EN's fall to the end of the hold,
the divider outputs, FRAME and LOAD that crossed half supply, and the supply current over
the second half of the hold. A host that holds longer than 5 ms refreshes the level by
setting EN for a while; holds longer than 5 ms and the length of a refresh have not been
simulated. In the transistor benches EN drives the ring and the hold switches directly;
the register's retiming of EN's fall to LOAD is shown in its Icarus bench only.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - condition
     - range
     - unit
   * - supply
     - 1.08 to 1.32
     - V
   * - temperature
     - 0 to 70
     - C
   * - reference current
     - 100
     - nA
   * - load at VOUT
     - 100
     - fF

The three sign-off corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives
wcs) and ff_hot (ff, 1.32 V, 70 C, passives bcs).

Results
-------

Each figure is signoff's, from the run that the heading of the table names. The source
column says where the figure comes from: the model (with its parameters from block runs
of the transistors at the same corner), the transistors (the four drawn cells, mirror,
switch, load and ring, from their extraction and the other blocks from their
schematics), the register's RTL in Icarus, or its routed netlist in OpenSTA. signoff
names a transistor row's netlist "schematic" while any cell of its bench is simulated
from its schematic, so every transistor row reads "signoff: schematic"; in the benches
that hold them, the four drawn cells were simulated from their extraction. A row that
was not measured in CI has its reason in the pending list (signoff/pending), and its
figures from runs outside CI are in the README.

.. results table: generated by scripts/results_table.py

Figures of the CI run of commit 375f73d (.ci/run on a fresh clone with an empty HOME, 2026-12-25 23:10 to 2026-12-26 00:56 UTC, 106 min wall, SIGNOFF OPEN for jolt_trickle with faults 4 of 4 caught, SIGNOFF PASS for the four drawn cells with the mirror's 2 faults caught).

.. list-table::
   :header-rows: 1
   :widths: 34 14 22 14 16

   * - row
     - limit
     - worst, at
     - source
     - status
   * - function_tt: transistors, fast mode: worst \|step - 1 LSB\| over codes 0->1, 127->128, 254->255 (frame averages)
     - at most 0.5 LSB
     - 0.0027274 LSB, tt
     - transistors (signoff: schematic)
     - met
   * - function: transistors, fast mode: worst \|step - 1 LSB\| over codes 0->1, 127->128, 254->255, every corner
     - at most 0.5 LSB
     - -
     - transistors
     - not measured in CI
   * - linearity_tt_extracted: extracted core (schematic until drawn), fast mode, typical: worst \|error\| at codes 1, 127, 128, 255
     - at most 0.5 LSB
     - 0.03012 LSB, tt
     - transistors (signoff: schematic)
     - met
   * - linearity_fast: transistors, fast mode, every corner: worst \|error\| at codes 1, 127, 128, 255
     - at most 0.75 LSB
     - -
     - transistors
     - not measured in CI
   * - linearity_slow: transistors, slow mode, every corner: worst \|error\| at codes 1, 127, 128, 255
     - at most 0.75 LSB
     - -
     - transistors
     - not measured in CI
   * - linearity_fast_mismatch: transistors, fast mode, fixed-seed mismatch at the typical corner, every sample
     - at most 0.75 LSB
     - -
     - transistors
     - not measured in CI
   * - linearity_slow_mismatch: transistors, slow mode, fixed-seed mismatch at the typical corner, every sample
     - at most 0.75 LSB
     - -
     - transistors
     - not measured in CI
   * - ripple: extracted core (schematic until drawn), fast mode, code 127: peak-to-peak over the second frame, filter started at its frame average, trend removed
     - at most 0.5 LSB
     - -
     - transistors
     - not measured in CI
   * - startup: transistors: time from enable to the ring's steady oscillation, in frames, worse of the two speeds
     - at most 2 frames
     - 0.069354 frames, ff_hot
     - transistors (signoff: schematic)
     - met
   * - power_fast: transistors, whole IP with its code register, fast mode, code 128, all supply current at 1.2 V, 27 C, the reference branch included
     - at most 1.2 uW
     - 0.67066 uW, tt
     - transistors (signoff: schematic)
     - met
   * - power_slow: transistors, whole IP with its code register, slow mode, code 128, all supply current at 1.2 V, 27 C, the reference branch included
     - at most 0.7 uW
     - 0.39221 uW, tt
     - transistors (signoff: schematic)
     - met
   * - inl_fast: model, fast mode, all 256 codes, every corner
     - at most 0.75 LSB
     - 0.030789 LSB, ss_cold
     - model
     - met
   * - inl_slow: model, slow mode, all 256 codes, every corner
     - at most 0.75 LSB
     - 0.0036726 LSB, ff_hot
     - model
     - met
   * - dnl_fast: model, fast mode, all 256 codes, every corner
     - at most 0.5 LSB
     - 0.0048509 LSB, ff_hot
     - model
     - met
   * - dnl_slow: model, slow mode, all 256 codes, every corner
     - at most 0.5 LSB
     - 7.6126e-05 LSB, ss_cold
     - model
     - met
   * - settle_fast: model, fast mode: full-scale step, both directions, to 0.5 LSB, from the code write (load latency included)
     - at most 3 ms
     - 2.8145 ms, ss_cold
     - model
     - met
   * - settle_slow: model, slow mode: full-scale step, both directions, to 0.5 LSB, from the code write (load latency included)
     - at most 12 ms
     - 9.9882 ms, ss_cold
     - model
     - met
   * - model_agreement: model against a transistor run of the whole circuit in the same bench, fast mode, code 128
     - at most 0.25 LSB
     - 0.047947 LSB, ff_hot
     - model
     - met
   * - logic_bench: Icarus, self-checking bench of the code register around its model
     - at most 0 failures
     - 0 failures, tt
     - RTL, Icarus
     - met
   * - logic_reset: Icarus, reset test: outputs that are X or Z after reset
     - at most 0 outputs
     - 0 outputs, tt
     - RTL, Icarus
     - met
   * - flow_violations: sg13g2_stdcell stock OpenROAD flow: routing DRC violations
     - at most 0 violations
     - 0 violations, tt
     - routed netlist, OpenSTA
     - met
   * - flow_setup_slack: stock flow, worst setup slack over the slow and fast corners, 5% derate
     - at least 0 ns
     - 24.0683 ns, tt
     - routed netlist, OpenSTA
     - met
   * - flow_hold_slack: stock flow, worst hold slack over the slow and fast corners, 5% derate
     - at least 0 ns
     - 0.1945 ns, tt
     - routed netlist, OpenSTA
     - met
   * - stray_pulses_fast: schematic, fast mode: pulses of the six codes whose width differs from a whole number of slots by more than 3 ns
     - at most 0 pulses
     - -
     - transistors
     - not measured in CI
   * - on_slots_fast: schematic, fast mode: sum over the six codes of \|on-slots in the second frame - code\|
     - at most 0 slots
     - -
     - transistors
     - not measured in CI
   * - startup_reset_state: transistors, both speeds: divider outputs off their reset level between the release of reset and the first clock edge after enable
     - at most 0 outputs
     - 0 outputs, tt
     - transistors (signoff: schematic)
     - met
   * - startup_release_peak: transistors, both speeds: highest FRAME or LOAD between the release of reset and the first clock edge after enable, as a share of the supply
     - at most 0.3 VDD
     - 0.00042543 VDD, ff_hot
     - transistors (signoff: schematic)
     - met
   * - pulse_dt_isolated: schematic: per-pulse width error of pulse flip-flop, driver and switch, one-slot pulse
     - at least -1.5 and at most 1.5 ns
     - -0.305349 ns, ss_cold
     - transistors (signoff: schematic)
     - met
   * - pulse_dt_merged: schematic: per-pulse width error, two-slot pulse
     - at least -1.5 and at most 1.5 ns
     - -0.332836 ns, ss_cold
     - transistors (signoff: schematic)
     - met
   * - pulse_dt_isolated_mismatch: schematic: per-pulse width error, one-slot pulse, fixed-seed mismatch at the typical corner, every sample
     - at least -1.5 and at most 1.5 ns
     - 0.252422 ns, tt sample 5
     - transistors (signoff: schematic)
     - met
   * - pulse_dt_merged_mismatch: schematic: per-pulse width error, two-slot pulse, fixed-seed mismatch at the typical corner, every sample
     - at least -1.5 and at most 1.5 ns
     - 0.252223 ns, tt sample 5
     - transistors (signoff: schematic)
     - met
   * - ring_ratio: schematic: fast-to-slow ring frequency ratio, with the starving current scaled by four
     - at least 3.6 and at most 4.6
     - 4.46378, tt
     - transistors (signoff: schematic)
     - met
   * - divider_count: schematic: divider states that differ from a binary count over 36 clock periods from reset, with Q7 the count's LSB
     - at most 0 counts
     - 0 counts, tt
     - transistors (signoff: schematic)
     - met
   * - divider_fall_dip: schematic: lowest level of the high one of Q7 and QB7 between a falling clock edge and the next rise, as a share of the supply; the slave latch trips near half supply
     - at least 0.6 VDD
     - 0.717852 VDD, ff_hot
     - transistors (signoff: schematic)
     - met
   * - decode_fast_path: schematic: rising CLK through Q7, the last gate and the taper to the pulse flip-flop's D
     - at most 0.3 slot
     - 0.127046 slot, ff_hot
     - transistors (signoff: schematic)
     - met
   * - decode_ripple_path: schematic: ripple of seven divider stages plus the slow-bit products
     - at most 1.2 slot
     - 0.479257 slot, ff_hot
     - transistors (signoff: schematic)
     - met
   * - hold_drift: transistors, fast mode, code 128: \|VOUT at the end of a 5 ms hold - VOUT four slots after EN falls\|, both hold switches open
     - at most 0.5 LSB
     - 0.19898 LSB, ff_hot
     - transistors (signoff: schematic)
     - met
   * - hold_state_errors: transistors: divider outputs, FRAME and LOAD that cross half supply during a 5 ms hold
     - at most 0 outputs
     - 0 outputs, tt
     - transistors (signoff: schematic)
     - met
   * - hold_supply: transistors: supply current over the second half of the hold, reference branch included; 583 nA is the slow mode's 0.7 uW at 1.2 V
     - at most 583 nA
     - 375.53 nA, ff_hot
     - transistors (signoff: schematic)
     - met

.. end of results table

Curves
------

The curves are drawn by scripts/datasheet_plots.py from the model bench's files of the
CI run named under Results (`python3 scripts/datasheet_plots.py
build/signoff/jolt_trickle doc/datasheet`). They are model figures.

.. figure:: datasheet/transfer.png

   Output level of all 256 codes, both speeds, at each corner. The gain follows R_L,
   which is untrimmed.

.. figure:: datasheet/inl_dnl.png

   INL and DNL of all 256 codes against the line through codes 0 and 255, both speeds,
   at each corner.

.. figure:: datasheet/ripple.png

   VOUT over one frame at code 127 in fast mode at tt, in steady state.

.. figure:: datasheet/settling.png

   Full-scale step from code 0 to 255 at tt, from a write just after FRAME, both
   speeds.

The drawn cells are pictured in doc/layout (jt_mirror.png, jt_switch.png, jt_load.png,
jt_ring.png), written by layout/png.py.

Model
-----

measure/model.py holds the model that the model bench evaluates. Slot n of a frame is
the divider count n with Q7 its least significant bit, and bit b(7 - j) of the code
turns on the slots whose count ends in exactly j ones. Each run of adjacent on-slots is
one pulse, whose width is its slots plus the per-pulse error, dt_isolated for a
one-slot pulse and dt_merged for a longer one. The load current is the switched current
while a pulse is on, falling linearly with the level of P, and the switch's off current
otherwise. R_L times the frame's average current is the output level, so all 256 codes
give the transfer, INL and DNL. The filter is R_L times the load current behind
R_a = R_L + R1 into C1, then R2 into C2. Its C2 and R2 are fitted to the measured AC
response near the slower pole, because the rhigh segments' own capacitance makes R2
look longer than at DC. Ripple and settling are the filter's exact response to the
pulse train, piece by piece. The settling time counts from a write just after FRAME,
a frame and a slot before the new code's first frame.

The parameters come from block runs in the same bench at the same corner: the mirror
bench (switched current with the pin's resistance), pulse_edge at P near 0.42 V and
0.03 V (the current's fall with P, the off current, dt_isolated and dt_merged), the
ring bench (both slots), the filter bench (R_L, R1, R2, C1 and the response in each
speed, and the resistor noise at VOUT from .noise), and a 70 us transient of jt_dac at
code 128. That transient gives the fast slots' relative lengths by count modulo 8, and
the model's average load current over its 60 whole slots from count 32 is compared with
the transistors' (model_agreement). The mismatch between the per-pulse errors of the
pulse latch and the driver is the main error at code 128, which makes 128 separate
pulses.

The resistor noise at VOUT is an estimate from .noise of the load and filter, about
0.01 to 0.02 LSB rms; ngspice's devices are silent in transient.

Not met and not built
---------------------

signoff/pending lists every row not measured or not met in CI with its reason. In short:

- The frame benches run only at tt in CI. Outside CI (make long, transistors with the
  extracted core; README, Runs outside CI), frame_fast at ss_cold met its rows on this
  circuit (worst error 0.032 LSB, 0 stray pulses, at 6303f46), frame_fast at ff_hot met
  them before the filter's capacitors were cut by 10 % (0.022 LSB, at a48f227), and ripple
  at ss_cold and ff_hot met its row on this circuit (0.099 and 0.303 LSB, at 733f7bd).
  frame_slow and the mismatch samples of both frame benches have not run on this circuit.
- The model takes the slow mode's slots as equal, and the fast slots' pattern by count
  modulo 8 only.
- No transistor run drives jt_dac from the routed code register, and an enable
  shorter than its first frame is not retimed.
- The CPU of a whole-circuit slot misses the 1.6 s target.
