* ----------------------------------------------------------------
* starved_cell.spice
* Current-starved delay cell with re-arm
* ----------------------------------------------------------------

.subckt starved_cell VDD VSS IN OUT VSTARVE REARM FIRE

* starving device, 1.83 times the VSTARVE diode
* 0.7 um long: shorter lets channel-length modulation pull the code-31
* current down, longer releases a channel charge onto the ramp that grows
* with the code and with fast transistors. 62.4 um keeps it in saturation
* at code 31, trim 63 and the largest gain at 1.08 V and -20 C.
XMS  MID   VSTARVE VDD VDD sg13_lv_pmos w=62.4u l=0.7u ng=8 as=13.26p ad=10.61p ps=79.36u pd=62.4u

* pull-up switch and ramp reset
* The switch is sized for its drop at code 31, trim 63, 1.08 V and -20 C,
* where its source sits near 0.7 V under an n-well at VDD. MID takes the
* two inner drain strips, because every femtofarad on MID is shared onto
* the ramp at the start. The reset holds the ramp empty while IN is high
* and clears a tripped ramp within 0.1 ns.
XMSW RAMP  IN      MID VDD sg13_lv_pmos w=36.4u l=0.13u ng=4 as=6.19p ad=9.28p ps=36.4u  pd=55.96u
XMPD RAMP  IN      VSS VSS sg13_lv_nmos w=8u   l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8u

* re-arm of the first cell of chain and ring
* The re-arm NMOS empties the ramp as soon as the pulse starts, before the
* input buffer copy has turned the switch off, so MID is restored during
* the pulse. In the ring MID would otherwise restart below VDD, and a
* lower MID shares less charge onto the next ramp. The restore turns
* off as the switch opens and leaves its charge on MID, so both first
* cells are re-armed by the edge that starts them (design note 28). Both
* devices stay off where REARM is tied low.
XMRN REARMB REARM  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMRP REARMB REARM  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMRM MID   REARMB  VDD VDD sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8u
XMRA RAMP  REARM   VSS VSS sg13_lv_nmos w=8u   l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8u

* ramp capacitor, 67 fF of MIM for 3.0 ns at 54 uA a cell at tt
XCR  RAMP  VSS cap_cmim w=6.7u l=6.7u

* sensing inverter
* PMOS-heavy, so that the trip follows VDD about as the start step does
* and the timed swing holds over the corners. 1.1 um2 of gate, about
* 15 fF on the ramp, for a trip sigma near 3.4 mV.
XMN1 SENSE RAMP    VSS VSS sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMP1 SENSE RAMP    VDD VDD sg13_lv_pmos w=5.4u l=0.13u ng=2 as=1.84p ad=0.92p ps=12.16u pd=5.4u

* restoring stages, skewed for the falling output
* The second stage is small so that it loads SENSE lightly. The last one
* drives the next cell's switch and reset.
XMN2 SHARP SENSE   VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMP2 SHARP SENSE   VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMN3 OUT   SHARP   VSS VSS sg13_lv_nmos w=12u  l=0.13u ng=4 as=3.06p ad=2.04p ps=19.36u pd=12u
XMP3 OUT   SHARP   VDD VDD sg13_lv_pmos w=6u   l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6u

* trip flag for the ring's one-shot
* A small copy of SENSE, high once the ramp has tripped, so that the
* one-shot sees each cell two stages earlier than its output. Its trip
* is high, because SENSE leaves VDD slowly at code 0.
XMFN FIRE  SENSE   VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMFP FIRE  SENSE   VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u

.ends starved_cell
