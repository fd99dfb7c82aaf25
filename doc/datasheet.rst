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
     - slot 0.71 us and frame 181 us at tt; the filter's slower pole near 0.3 ms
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

The slot and frame figures come from the model bench at tt (its ring run), listed
under Results.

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
is mostly the 100 nA reference and its mirrored copy in the dump branch.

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
schematics), the register's RTL in Icarus, or its routed netlist in OpenSTA. A row that
was not measured in CI has its reason in the pending list (signoff/pending), and its
figures from runs outside CI are in the README.

.. results table: generated by scripts/results_table.py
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

- The frame benches run only at tt in CI. frame_fast at ss_cold and ff_hot ran outside
  CI before the filter's capacitors were cut by 10 %, ripple at those corners ran
  outside CI on this filter (0.099 and 0.303 LSB, make long at 733f7bd, transistors
  with the extracted core; README, Runs outside CI), and frame_slow and the mismatch samples of both
  frame benches have not run on this circuit.
- The model takes the slow mode's slots as equal, and the fast slots' pattern by count
  modulo 8 only.
- No transistor run drives jt_dac from the routed code register, and an enable
  shorter than its first frame is not retimed.
- The CPU of a whole-circuit slot misses the 1.6 s target.
