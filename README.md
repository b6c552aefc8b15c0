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
temperature or of the supply. A real-number SystemVerilog model of the core,
fitted to the extracted circuit at each corner, serves system simulation and
the long mismatch records.

```
IREF 10 uA -> bias_mirror -> trim_dac (6 b) -> code_dac (base + 31 units) -> VSTARVE
                                 ^ trim[5:0]   gain_dac (31 units x g/8) ---->|
CLK_REF, CAL_REQ -> rangegate_cal (SAR) <- RING_CLK <- ring cells A, B <-------+
                     | dac_code[4:0], gain[2:0], ring_en (starved_quad)       |
CODE[4:0] -----------+                                                         v
TRIG (50 ohm) -> in_buffer -> chain cells 1, 2 (starved_quad) -> out_buffer -> OUT (60 fF)
```

## Results

The fourth build adds a gain of 1 + g/8 on the 31 switched units, set at
calibration from one window of the replica ring at code 31, and closes code
31 at the slow corners. The code DAC, the gain array and the four starved
cells are drawn. The range gate's decks simulate the code DAC and the starved
cells from their extracted layouts and the gain array from its schematic
(design note 43), with the bias path, the trim DAC and the buffers on the
schematic. signoff labels each figure by its least drawn block, so these
figures read "on the schematic".

The whole-circuit testbench (reset, calibration with the logic acting, a
first trigger 78 ns after CAL_DONE and the 32-code sweep) gave the figures
below in the CI run at 6ac2121, where each calibration is simulated at
trtol = 3 and every trigger at trtol = 1 (design note 44). The signoff sim
at b449cab, all at trtol = 1, gave code 0 from 2.913 to 3.076 ns and code 31
from 0.938 to 0.985 ns. Code 0 moved by 0.5 to 0.9% at four corners and not
at ss_cold, about one trim step, because the search's last decision fell the
other way there. At tt the reset calibration of the recalibration testbench
ended at trim 17, where the whole-circuit testbench all at trtol = 1 ended
at 18 (signoff sim at 92856e8). With the
gain array extracted, the signoff sim at bf99326 gave code 31 at 0.985 ns
(ss_cold) and 0.977 ns (ss_hot) and code 0 at 2.913 and 2.914 ns.

| Corner | cal cycles | code 0 (ns) | first trigger (ns) | code 31 (ns) | smallest fall (ps) | edge errors |
|---|---|---|---|---|---|---|
| ss_cold | 181.36 | 2.913 | 2.915 | 0.985 | 12.09 | 0 |
| ss_hot | 181.36 | 2.896 | 2.896 | 0.974 | 9.70 | 0 |
| tt | 181.36 | 3.046 | 3.040 | 0.981 | 15.34 | 0 |
| ff_cold | 181.36 | 3.061 | 3.054 | 0.961 | 18.65 | 0 |
| ff_hot | 181.36 | 3.051 | 3.045 | 0.931 | 17.73 | 0 |

The other figures of this build, each from a signoff sim of one testbench:

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| supply_current | at most 250 uA | 218.4 uA, with the logic's free-running cells | tt, trim 20, gain 1 | bf99326 with the two-drive clock tree |
| headroom_starve / switch / dac | at least 0 / at most 100 / at least 50 mV | 11.1 / 56.0 / 90.2 mV | ss_cold, gain 5, trim 63 | 8e6165c |
| trim_current_range | at least 1.75 | 1.7007 (diode current) | ff_hot | 1e641b3, missed, pending |
| gain array, own rows | see `signoff/gain_dac.toml` | SIGNOFF PASS, off current 447 nA at ff_hot | five corners | 8e6165c |
| starved cells, path ratio | 0.98 to 1.02 | 0.99977 to 0.99979, SIGNOFF PASS | five corners | 8e6165c |
| code DAC DNL, 30 samples | at most 0.5 LSB | 0.320 LSB | tt | 8e6165c (code DAC unchanged since 0dcc4e7) |
| flow | no negative slack, no violation | setup 0.125 ns, hold 0.086 ns, 0 violations | slow, fast | bf99326 flow configuration |
| logic testbench, reset test | 0 failures, 0 unknowns | 0, 0 | seven parameter sets | bf99326 |

A clean-clone `.ci/run` at 6ac2121 took 6375 s for `make test` on 8 cores,
inside the two-hour limit of a CI run by 825 s and far over the aim of 30
minutes. The range gate's configuration took 5048 s for its rows and then
1313 s for its three planted faults. The recalibration testbench, one run of
two calibrations, took 5243 s beside it. The whole-circuit testbench took 56
to 62 minutes a corner, most of it in the calibration, and the trim
testbench 29 to 37 minutes a corner. Each calibration of the whole-circuit
and recalibration testbenches is simulated at trtol = 3 (design note 44),
which cut `make test` from 7229 s in the CI run at 92856e8. The CI time
stands in `signoff/pending`, as does every row not met.

## Using the IP

The IP may be triggered from 75 ns after the rising edge of CAL_DONE, which
comes 182 reference cycles after RST_N is released. CLK_REF must keep
running after calibration, because CODE_IN is taken on its rising edges. A trigger must stay low for
at least 4.0 ns and high for at least 2.0 ns, because a rising trigger re-arms
the chain at once. A trigger may follow a one-code change by 100 ns, and a
jump across the whole code range needs 200 ns. TRIG must idle high
while CAL_DONE is low. A rising CAL_REQ, raised while CAL_DONE is high,
reruns the calibration: CAL_DONE falls about 3 reference cycles later and
rises again 191 cycles (3.8 us) after the request. The calibration holds
only at the supply at which it ran: a change of VDD after calibration moves
the delay, at slow transistors beyond the limits of codes 0 and 31 for a move
across the supply range, so CAL_REQ must be raised after any change of
supply, once VDD has settled. The datasheet gives the pins, the calibration
sequence, the recalibration handshake, the model and its long records.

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
