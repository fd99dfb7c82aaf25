# jolt-trickle

jolt-trickle is an 8-bit pulse-width DAC on IHP SG13G2 that sets the detection
threshold of the always-on wake-up receiver in a sensor-node radio. Its output
spans 400 mV nominal full scale (1.5625 mV LSB) into a 100 fF comparator input,
at no more than 1.2 uW from a 1.08 to 1.32 V supply between 0 and 70 C.

The conversion is done in time by binary rate multiplication. A current-starved
five-stage ring oscillator clocks an eight-stage ripple divider, and gates that
combine the divider outputs with the code bits steer a 100 nA reference current
into a 4 MOhm rhigh load for exactly `code` of every 256 ring periods (slots).
The fastest divider stage carries the MSB, so a code's on-slots are spread
evenly over the frame. A two-section rhigh and cap_cmim filter averages the
pulses. Slow mode divides the ring's starving current by four and multiplies the
filter resistance by four; hold stops the ring and keeps the output on C2.

```
IREF ─► jt_mirror ──S──► jt_switch ──P──► jt_load (4 MOhm) ──► jt_filter ──► VOUT (100 fF)
           │ VBP, VCASC      ▲   └── dump cascode ──► VSS
           ▼                 │ make-before-break driver
        jt_bias ─VRP/VRN─► jt_ring ─CLK─► jt_divider ─Q[7:0]─► jt_decode ─PULSE─┘
           └──── VLP/VLN (logic starving) ───────┴──────────────────┘   │
                                                         CODE[7:0] ─────┘  FRAME, LOAD
```

## Results

RESULTS-TABLE

## Use

Two commands on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make typical` | runs the whole transistor circuit at the typical corner (bench frame_fast) and prints its figures |
| `make test` | runs the measurement code's tests |

`make signoff` runs `signoff run` on each configuration in `signoff/`, as CI does
(`.ci/run`). The open items are listed in `signoff/pending`.

## Tools

The project needs the sign-off command `signoff`, which judges every figure
against the specification's limits. Only a last line of `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failing item is on the pending
list. It also needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, and
Python 3 with numpy, scipy, pytest and matplotlib (installed into `build/venv`
by `make`).

## Layout of the project

| folder | content |
|---|---|
| `ip/` | one SPICE subcircuit a file, `jt_dac` being the whole transistor circuit |
| `benches/` | ngspice decks, one a bench of the sign-off configuration |
| `measure/` | frame averages, linearity, ripple and start-up from the benches' records |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, notes on design failures |
