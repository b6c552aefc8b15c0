<!-- ---------------------------------------------------------------
     README.md
     Range-gate delay generator on IHP SG13G2
     --------------------------------------------------------------- -->

# hilo-rangegate

hilo-rangegate is a programmable range-gate delay generator for an
impulse-radar vital-sign sensor, drawn at transistor level on the 1.2 V
sg13_lv devices of IHP SG13G2. It delays the falling edge of a trigger by
1.0 to 3.0 ns under a 5-bit code. The delay comes from two current-starved
inverter cells whose starving current is a fixed base current plus five
binary-weighted switched currents of one split starving device. At reset a
successive-approximation search sets a 6-bit trim of the master current so
that a replica ring oscillator, built from copies of every element of the
delay path, runs at the period that corresponds to 3.0 ns at code 0.

```
IREF 10 uA -> bias_mirror -> trim_dac (6 b) -> code_dac (base + 31 units) -> VSTARVE
                                 ^ trim[5:0]                                   |
CLK_REF 50 MHz -> rangegate_cal (SAR) <- RING_CLK <- replica_ring <------------+
                     | dac_code[4:0], ring_en                                  |
CODE[4:0] -----------+                                                         v
TRIG (50 ohm) -> in_buffer -> delay_chain (2 starved cells) -> out_buffer -> OUT (60 fF)
```

## Results

All figures are schematic simulations in ngspice (no block is drawn yet) from
RUN_NAME. The worst corner is given; the datasheet's results table lists every
row, generated from the same run.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
ROWS

CI time: CI_TIME. The whole-circuit testbench (top) takes TOP_TIME of CPU at
each corner, most of it in the 3.6 us of running ring during calibration; the
five corners run in parallel.

## Commands

The project needs the tools of this machine: ngspice 45 with d_cosim, Icarus
Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with NumPy, and `signoff`, the project's sign-off
command. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failure stands in
`signoff/pending`.

| command | what it does |
|---|---|
| `make run` | the main job: builds the logic, runs the whole circuit at typical (reset, calibration with the logic acting, then the code sweep) and prints the delay against code |
| `make test` | the tests: pytest on the measurement code, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

Both install the Python packages of `requirements.txt` first. `.ci/run`
calls `make test`.

## Layout of the repository

| folder | content |
|---|---|
| `spice/` | one hand-written subcircuit per block, the analog core and the top |
| `rtl/`, `tb/` | the calibration logic, its d_cosim wrapper and its RTL testbenches |
| `benches/` | ngspice testbenches |
| `rangegate/` | measurement code that the benches call (Python) |
| `flow/` | the stock OpenROAD flow set-up for the logic |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | datasheet, design review and design notes |
| `tests/` | pytest tests of the measurement code |
