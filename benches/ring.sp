Range gate replica ring, period and overhead at code 0
* ----------------------------------------------------------------
* ring.sp
* Replica ring testbench at the code-0 bias
* ----------------------------------------------------------------

.include $ROOT/spice/delay_chain.spice
.include $ROOT/spice/replica_ring.spice

* supply
VDD  vdd 0 {vdd}

* ---------------------------------------------------------------- bias
* A bench diode of the code DAC's size stands in for the code DAC.
XMB  vs vs vdd vdd sg13_lv_pmos w=15u l=1u ng=3 as=3.4p ad=3.4p ps=21.36u pd=21.36u
IB   vs 0 13.5u
CB   vs vdd 10p

* ---------------------------------------------------------------- chain
* One falling trigger edge while the ring is still stopped
VTR  trsrc 0 PULSE({vdd} 0 5n 50p 50p 40n 200n 1)
RT   trsrc trig 50
XIB  vdd 0 trig inb in_buffer
XCH  vdd 0 inb vs dly delay_chain
XOB  vdd 0 dly out out_buffer
XCL  out 0 cap_cmim w=6.26u l=6.26u

* ---------------------------------------------------------------- ring
VEN  ensrc 0 PWL(0 0 15n 0 15.05n {vdd})
XBEN en ensrc vdd 0 sg13g2_buf_1
XRG  vdd 0 vs en clk replica_ring
XBCK clkload clk vdd 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.save v(vdd) v(trsrc) v(out) v(en) v(clk)

.control
tran 2p 300n
let vh = 0.5*v(vdd)[0]

* chain at the same bias
meas tran ttrig when v(trsrc)=vh fall=1
meas tran tout  when v(out)=vh fall=1
let chain = (tout - ttrig)*1e9

* Each rising clock edge is searched from just after the one before,
* because the edge count of a measure cannot be a variable. The first
* pass finds the settled period, the second the last period outside 1%.
meas tran ten when v(en)=vh rise=1
meas tran tk when v(clk)=vh rise=1 td=$&ten
let first_rise = tk
let previous = tk
let k = 1
repeat 59
  let after = previous + 0.5e-9
  meas tran tk when v(clk)=vh rise=1 td=$&after
  if k eq 40
    let window_start = previous
  end
  if k eq 1
    let first = (tk - previous)*1e9
  end
  let previous = tk
  let k = k + 1
end
let settled = (previous - window_start)/20
let period = settled*1e9
let overhead = period - chain

let previous = first_rise
let settle_end = first_rise
let k = 1
repeat 59
  let after = previous + 0.5e-9
  meas tran tk when v(clk)=vh rise=1 td=$&after
  if abs((tk - previous)/settled - 1) > 0.01
    let settle_end = tk
  end
  let previous = tk
  let k = k + 1
end
let start = (settle_end - ten)*1e9

echo "period_ns = $&period"
echo "chain_ns = $&chain"
echo "overhead_ns = $&overhead"
echo "start_ns = $&start"
echo "first_period_ns = $&first"
.endc

.end
