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
delay path, runs at the period that corresponds to 3.0 ns at code 0. One
window of the ring at code 31 then measures the gate speed and sets a gain
of 1 + g/8 on the switched currents, so that code 31 lands near 1.0 ns. A
recalibration request reruns the search, for example after a change of
temperature. A real-number SystemVerilog model of the core, fitted to the
extracted circuit at each corner, serves system simulation and the long
mismatch records.

```
IREF 10 uA -> bias_mirror -> trim_dac (6 b) -> code_dac (base + 31 units) -> VSTARVE
                                 ^ trim[5:0]   gain_dac (31 units x g/8) ---->|
CLK_REF, CAL_REQ -> rangegate_cal (SAR) <- RING_CLK <- ring cells A, B <-------+
                     | dac_code[4:0], gain[2:0], ring_en (starved_quad)       |
CODE[4:0] -----------+                                                         v
TRIG (50 ohm) -> in_buffer -> chain cells 1, 2 (starved_quad) -> out_buffer -> OUT (60 fF)
```

## Results

The third build has the four starved cells and the code DAC drawn, extracted
and put back, so every deck of the sign-off simulates their extracted
netlists, with the bias path, the trim DAC and the buffers on the schematic.
The table below comes from `bash .ci/run` on a clean clone at 198d570, where
`signoff run` printed SIGNOFF OPEN for the range gate (every failed item is
listed in `signoff/pending`) and SIGNOFF PASS for the recalibration, the
code DAC and the starved cells. The recalibration rows are judged in their
own configuration, `signoff/recalibration.toml`. signoff labels each figure
by its least drawn block, so rows that simulate the extracted cells beside
schematic blocks read "on the schematic".

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| function_typical | at most 0 | 0 | tt | met |
| function | at most 0 | 0 | five corners | met |
| delay_code0 | at least 2.85, at most 3.15 | 2.9174 ns (3.0797 ns at ff_cold) | ss_hot | met |
| cal_cycles | at most 200 | 181.36 cycles | five corners | met |
| monotonic | at least 0 | 14.592 ps | ss_cold | met |
| delay_code31 | at least 0.9, at most 1.1 | 1.2026 ns (0.9527 ns at ff_hot) | ss_cold | missed at ss_cold and ss_hot, pending |
| trim_step | at most 1 | 0.89094 % | ss_hot | met |
| trim_range_slow | at least 3 | 3.0932 ns | ff_hot | met |
| trim_range_fast | at most 3 | 2.8671 ns | ss_cold | met |
| count_resolution | at least 1 | 1.1135 | ss_cold | met |
| ring_startup | at most 100 | 39.858 ns | ff_cold | met |
| jitter | at most 8 | 4.5419 ps | ff_hot | met (estimate from .noise) |
| jitter_stretch | at most 4 | 4.5419 ps | ff_hot | missed (stretch) |
| mismatch | at most 0.015 | 0.011293 | tt, 30 samples | met |
| drift_stretch | at most 3 | 5.1464 % | ss_cold | missed (stretch) |
| supply_current | at most 250 | 243.23 uA | tt | met |
| model_agreement | at most 3 | 2.1297 % (0.27 to 0.77 % at the other corners) | ss_cold | met (model against the extracted core) |
| logic_bench | at most 0 | 0 | - | met |
| logic_reset | at most 0 | 0 | - | met |
| flow_setup | at least 0 | 0.0873 ns | flow corners | met |
| flow_hold | at least 0 | 0.1131 ns | flow corners | met |
| flow_violations | at most 0 | 0 | - | met |
| recal_delay_code0 | at least 2.85, at most 3.15 | 3.0405 ns | tt | met |
| recal_trim_step | at most 1 | 0 | tt | met |
| recal_cycles | at most 192 | 190.61 cycles | tt | met |
| recal_acknowledge | at most 4 | 2.6075 cycles | tt | met |
| recal_function | at most 0 | 0 | tt | met |
| headroom_starve | at least 0 | 46.146 mV | ss_cold | met |
| headroom_switch | at most 100 | 58.814 mV | ss_cold | met |
| headroom_dac | at least 50 | 90.155 mV | ss_cold | met |
| mismatch_ss_cold | at most 0.015 | 0.012011 | ss_cold, 30 samples | met |
| trim_current_step | at most 0.95 | 0.92856 % | tt | met |
| trim_current_range | at least 1.75 | 1.7719 | ff_hot | met |
| trim_monotonic | at most 0 | 0 | five corners | met |
| trim_settle_lsb | at most 0.2 | 0.064708 LSB | ss_hot | met |

The four planted faults were all caught in the same run: the trim segment
short, the code DAC's largest weight at half its units and the counter edge
in this configuration, and the swapped DAC bits in the code DAC's layout. The code DAC's DNL is at most 0.101 LSB (ss_cold) and the starved
cells' path ratio is 0.99977 to 0.99979 at the five corners.

In the same run `make test` took 4481 s on 8 cores, against 7471 s at
258ef3b, where the recalibration testbench still stood in the range gate's
configuration and signoff started it only after the whole-circuit
testbenches (design note 37). The range gate's specification check took
3620 s and its planted faults 849 s after it. The recalibration's
configuration, started beside it, took 4398 s, so the two end within a
minute of each other. The whole-circuit testbench took 45 to 49 minutes a
corner with nine simulations sharing the cores, almost all of it in the
3.6 us of running ring during calibration (design note 33). On a machine
with 2 cores the run would take about three times as long, an estimate that
was not run. The CI runs over its aim of 30 minutes because every ring
period of the calibration is simulated at transistor level with the drawn
blocks extracted.

## Using the IP

The IP may be triggered from 75 ns after the rising edge of CAL_DONE, which
comes 182 reference cycles after RST_N is released. CLK_REF must keep
running after calibration, because CODE_IN is taken on its rising edges. A trigger must stay low for
at least 4.0 ns and high for at least 2.0 ns, because a rising trigger re-arms
the chain at once. A trigger may follow a one-code change by 100 ns, and a
jump across the whole code range needs 200 ns. TRIG must idle high
while CAL_DONE is low. A rising CAL_REQ, raised while CAL_DONE is high,
reruns the calibration: CAL_DONE falls about 3 reference cycles later and
rises again 191 cycles (3.8 us) after the request. The datasheet gives the
pins, the calibration sequence, the recalibration handshake, the model and
its long records.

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
| `make layout` | builds the GDS of the code DAC, the gain array and the four starved cells in `build/layout/`, which `make run` and `make test` also do |
| `make records` | outside CI: runs the model bench at five corners and the mismatch runs at tt, then rewrites the model's long records (`doc/records.rst`) and the logic testbench's parameter sets (`tb/params/`) |
| `make datasheet` | rewrites the datasheet's characteristics and plots from a sign-off run and a run of the model bench |

Both install the Python packages of `requirements.txt` first. `.ci/run`
calls `make test`.

## Layout of the repository

| folder | content |
|---|---|
| `spice/` | one hand-written subcircuit per block, the analog core and the top |
| `layout/` | the layout scripts of the code DAC, the gain array and the four starved cells (KLayout, the kit's PCells) and their pictures' scripts |
| `rtl/`, `tb/` | the calibration logic, its d_cosim wrapper, its RTL testbenches and their model parameter sets |
| `model/` | the real-number model of the analog core, its code sweep and its records testbench |
| `records/` | the code DAC mismatch configuration that only `make records` runs |
| `benches/` | ngspice testbenches |
| `rangegate/` | measurement code that the benches call (Python) |
| `flow/` | the stock OpenROAD flow set-up for the logic |
| `signoff/` | the locked limits, the configurations, their shared corners and the pending list |
| `doc/` | datasheet, design review and design notes |
| `tests/` | pytest tests of the measurement code |
