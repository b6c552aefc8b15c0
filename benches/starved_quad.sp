Range gate starved quad testbench
* ----------------------------------------------------------------
* starved_quad.sp
* Chain and ring path delays of the drawn quad
* ----------------------------------------------------------------
.include $ROOT/spice/starve_diode.spice
.include $ROOT/spice/in_buffer.spice
.include $ROOT/spice/out_buffer.spice
.include $ROOT/spice/ring_oneshot.spice

* In the diode, 29.2 uA gives about 54 uA in a starving device with MID
* at 0.6 V at tt, scaled with the diode's width from 26.7 uA at 24 um.
.param ibias=29.2u
.param rearm=1

.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supply
VDD vdd 0 {vdd}

* ---------------------------------------------------------------- bias line
XBIAS vdd vstarve starve_diode
IBIAS vstarve 0 {ibias}

* ---------------------------------------------------------------- trigger and re-arm through 50 ohm
* One falling edge drives both input buffer copies. Each first cell is
* re-armed by its own buffer's input, the trigger in the chain and the
* re-arm pulse in the ring, so REARM1 and PULSE fall with the trigger.
* Both come from sources of their own, alike, so that they can also be
* held low.
VTRIG   trig_source   0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
RTRIG   trig_source   trig 50
VREARM1 rearm1_source 0 PWL(0 {rearm*vdd} 1n {rearm*vdd} 1.05n 0)
RREARM1 rearm1_source rearm1 50
VPULSE  pulse_source  0 PWL(0 {rearm*vdd} 1n {rearm*vdd} 1.05n 0)
RPULSE  pulse_source  pulse 50
XINC vdd 0 trig in_b  in_buffer
XINR vdd 0 trig rin_b in_buffer

* ---------------------------------------------------------------- quad
XDUT vdd 0 vstarve in_b mid_dly dly rin_b a_out b_out pulse a_fire b_fire fire1 fire2 rearm1
+    starved_quad

* ---------------------------------------------------------------- chain loads
* As in the delay chain: a copy of a one-shot input on each trip flag,
* a copy of the clock tap's first stage on MID_DLY, then the output
* buffer and its 60 fF.
XMFN1 flag1     fire1   0   0   sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMFP1 flag1     fire1   vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMFN2 flag2     fire2   0   0   sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMFP2 flag2     fire2   vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMTN  tap_chain mid_dly 0   0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTP  tap_chain mid_dly vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOUTC vdd 0 dly out out_buffer
XCOUT out 0 cap_cmim w=6.26u l=6.26u

* ---------------------------------------------------------------- ring loads
* As in the replica ring: the one-shot on both trip flags, enabled but
* with its output left open because the bench drives PULSE, the clock
* tap on A_OUT, and the output buffer copy with its 60 fF.
XSHOT vdd 0 b_fire a_fire vdd shot ring_oneshot
XMTN1 tap_ring a_out    0   0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTP1 tap_ring a_out    vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTN2 ring_clk tap_ring 0   0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTP2 ring_clk tap_ring vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOUTR vdd 0 b_out x out_buffer
XCX   x 0 cap_cmim w=6.26u l=6.26u

* Both delays are taken at half the supply on the falling edges. The
* second run holds REARM1 and PULSE low, so that neither first cell
* restores MID and only the layout and the loads set the ratio.
.control
save v(trig) v(in_b) v(dly) v(rin_b) v(b_out)
tran 1n 8n 0 10p
let half = 0.5*v(trig)[0]
meas tran chain_in  when v(in_b)=$&half  fall=1
meas tran chain_out when v(dly)=$&half   fall=1
meas tran ring_in   when v(rin_b)=$&half fall=1
meas tran ring_out  when v(b_out)=$&half fall=1
let chain_ns = (chain_out - chain_in)*1e9
let ring_ns = (ring_out - ring_in)*1e9
let ratio = ring_ns/chain_ns
echo "chain_delay_ns = $&chain_ns"
echo "ring_delay_ns = $&ring_ns"
echo "path_ratio = $&ratio"

alterparam rearm = 0
reset
tran 1n 8n 0 10p
let half = 0.5*v(trig)[0]
meas tran idle_chain_in  when v(in_b)=$&half  fall=1
meas tran idle_chain_out when v(dly)=$&half   fall=1
meas tran idle_ring_in   when v(rin_b)=$&half fall=1
meas tran idle_ring_out  when v(b_out)=$&half fall=1
let idle_ratio = (idle_ring_out - idle_ring_in)/(idle_chain_out - idle_chain_in)
echo "match_ratio = $&idle_ratio"
.endc
.end
