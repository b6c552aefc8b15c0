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
CLK_REF 50 MHz -> rangegate_cal (SAR) <- RING_CLK <- ring cells A, B <---------+
                     | dac_code[4:0], ring_en          (starved_quad)          |
CODE[4:0] -----------+                                                         v
TRIG (50 ohm) -> in_buffer -> chain cells 1, 2 (starved_quad) -> out_buffer -> OUT (60 fF)
```

## Results

The third build has the four starved cells and the code DAC drawn, extracted
and put back, so every deck of the sign-off simulates their extracted
netlists, with the bias path, the trim DAC and the buffers on the schematic.
The table below gives single testbench runs (`signoff sim` at 96eb5b3, one run
a corner) and the trim testbench of the CI run at c443a1b, which did not
finish within its time (design note 33).

| Testbench | Corner | Figures |
|---|---|---|
| top | five corners | no edge errors, calibration in 181.36 cycles, code 0 at 2.917 (ss_hot) to 3.080 ns (ff_cold), code 31 at 0.953 (ff_hot) to 1.203 ns (ss_cold, missed at ss_cold and ss_hot), smallest fall at least 14.59 ps |
| trim (CI, c443a1b) | five corners | trim 0 gives at least 3.093 ns (ff_hot), trim 63 at most 2.867 ns (ss_cold), steps at most 0.89%, count resolution at least 1.26 |
| ring | five corners | E of 0.215 (ff_cold) to 0.395 ns (ss_cold) at trim 32, start-up at most 39.9 ns |
| supply | tt | 243.2 uA |
| jitter | five corners | 3.49 to 4.54 ps (estimate from .noise), stretch limit of 4 ps missed at tt, ff_cold and ff_hot |
| headroom | ss_cold | starving device 46.1 mV, switch drop 58.8 mV, DAC 90.2 mV |
| starved_quad | five corners | path_ratio 0.99977 to 0.99979, DRC and LVS pass |
| code_dac | five corners | DNL at most 0.049 LSB, DRC and LVS pass |

The whole-circuit testbench took 44 to 48 minutes a corner, with seven or
eight runs at once. The table below
is still the first build's, from `bash .ci/run` on a clean clone at commit
8ac3b30, with every block on the schematic.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| function_typical | at most 0 | 0 | tt | met on the schematic |
| function | at most 0 | 0 | tt | met on the schematic |
| delay_code0 | at least 2.85, at most 3.15 | 3.453 ns | ss_cold | missed on the schematic |
| cal_cycles | at most 200 | 181.36 cycles | ss_cold | met on the schematic |
| monotonic | at least 0 | 16.146 ps | ss_hot | met on the schematic |
| delay_code31 | at least 0.9, at most 1.1 | 1.287 ns | ss_cold | missed on the schematic |
| trim_step | at most 1 | 0.89457 % | tt | met on the schematic |
| trim_range_slow | at least 3 | 2.881 ns | ff_hot | missed on the schematic |
| trim_range_fast | at most 3 | 3.4532 ns | ss_cold | missed on the schematic |
| count_resolution | at least 1 | 0.90474 | ss_cold | missed on the schematic |
| ring_startup | at most 100 | 65.743 ns | ff_hot | met on the schematic |
| jitter | at most 8 | 5.4243 ps | ff_hot | met on the schematic |
| jitter_stretch | at most 4 | 5.4243 ps | ff_hot | missed on the schematic (stretch) |
| mismatch | at most 0.015 | 0.010614 | tt, sigma/mean of 30 samples | met on the schematic |
| drift_stretch | at most 3 | 6.8734 % | ss_hot | missed on the schematic (stretch) |
| supply_current | at most 250 | 134.14 uA | tt | met on the schematic |
| model_agreement | at most 3 | not measured | - | not measured |
| logic_bench | at most 0 | 0 | tt | met |
| logic_reset | at most 0 | 0 | tt | met |
| flow_setup | at least 0 | 0.2892 ns | tt | met |
| flow_hold | at least 0 | 0.1306 ns | tt | met |
| flow_violations | at most 0 | 0 | tt | met |
| headroom_starve | at least 0 | 114.7 mV | ss_cold | met on the schematic |
| headroom_switch | at most 100 | 83.446 mV | ss_cold | met on the schematic |
| headroom_dac | at least 50 | 228.15 mV | ss_cold | met on the schematic |

Rows that are not met stand in `signoff/pending` with their reasons. Code 0
misses at ss_cold and both ends of the trim range miss, because the corners
need a spread of starving current of about 1.8 against the trim's 1.6. Code 31
misses at three corners, because the fixed delay of the buffers and restoring
stages spreads 0.39 ns over the corners.

In the same run `make test` took 1727 s on 8 cores. The whole-circuit
testbench (top) took 1422 to 1670 s at each corner, with the five corners in
parallel, most of it in the 3.6 us of running ring during calibration. On a
machine with 2 cores the run takes about four times as long.

The CI of the second and third builds runs far over its aim of 30 minutes on
8 cores. The landing at 7334c47 took 6019 s. The whole-circuit testbench
(over 100 minutes a corner in the third build's CI run), the trim testbench (about
40 minutes a corner in the second build) and the 60 samples of the mismatch
runs take most of it, because every ring period of the calibration and the
trim sweep is simulated at transistor level with the drawn blocks extracted.

## Using the IP

The IP may be triggered from 75 ns after the rising edge of CAL_DONE, which
comes 182 reference cycles after RST_N is released. A trigger must stay low for
at least 4.0 ns and high for at least 2.0 ns, because a rising trigger re-arms
the chain at once. A trigger may follow a one-code change by 100 ns, and a
jump across the whole code range needs about 240 ns. The datasheet gives the pins and
the calibration sequence.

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
| `make layout` | builds the GDS of the code DAC and of the four starved cells in `build/layout/`, which `make run` and `make test` also do |

Both install the Python packages of `requirements.txt` first. `.ci/run`
calls `make test`.

## Layout of the repository

| folder | content |
|---|---|
| `spice/` | one hand-written subcircuit per block, the analog core and the top |
| `layout/` | the layout scripts of the code DAC and the four starved cells (KLayout, the kit's PCells) and their pictures' scripts |
| `rtl/`, `tb/` | the calibration logic, its d_cosim wrapper and its RTL testbenches |
| `benches/` | ngspice testbenches |
| `rangegate/` | measurement code that the benches call (Python) |
| `flow/` | the stock OpenROAD flow set-up for the logic |
| `signoff/` | the locked limits, the configurations, their shared corners and the pending list |
| `doc/` | datasheet, design review and design notes |
| `tests/` | pytest tests of the measurement code |
