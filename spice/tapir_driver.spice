* ==============================================================================
* tapir_driver.spice : tri-state bottom-plate drivers between the references
* ==============================================================================

.subckt tapir_driver d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 de track b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 be
+ vrefp vrefn vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

* The drivers must turn on only after the sampling switches are off, and turn
* off before they close again. en = NOR(track, track delayed) falls at once
* when track rises and rises only after the long-channel chain has passed the
* falling edge, about 3 ns at tt.
xdl1 track  trd1 vdd vss tapir_slow_inv
xdl2 trd1   trd2 vdd vss tapir_slow_inv
xdl3 trd2   trd3 vdd vss tapir_slow_inv
xdl4 trd3   trd4 vdd vss tapir_slow_inv

mpe1 ene  track vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
mpe2 en   trd4  ene  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
mne1 en   track vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
mne2 en   trd4  vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* enb drives 11 NOR inputs
mpb  enb  en    vdd  vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
mnb  enb  en    vss  vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* en drives 11 NAND inputs and its own buffer
xcwen  en  vss cparasitic c=8f
xcwenb enb vss cparasitic c=8f

* ------------------------------------------------------------------------------
* Bit drivers
* ------------------------------------------------------------------------------

* Output devices scale with the plate they drive: 16 Cu takes 2 um PMOS and
* 1 um NMOS, so about 1.3 ns on the plate's share of the array.
xb9 d9 en enb b9 vrefp vrefn vdd vss tapir_bit_driver wp=2u   wn=1u
xb8 d8 en enb b8 vrefp vrefn vdd vss tapir_bit_driver wp=1u   wn=0.5u
xb7 d7 en enb b7 vrefp vrefn vdd vss tapir_bit_driver wp=0.5u wn=0.3u
xb6 d6 en enb b6 vrefp vrefn vdd vss tapir_bit_driver wp=0.3u wn=0.15u
xb5 d5 en enb b5 vrefp vrefn vdd vss tapir_bit_driver wp=0.3u wn=0.15u
xb4 d4 en enb b4 vrefp vrefn vdd vss tapir_bit_driver wp=2u   wn=1u
xb3 d3 en enb b3 vrefp vrefn vdd vss tapir_bit_driver wp=1u   wn=0.5u
xb2 d2 en enb b2 vrefp vrefn vdd vss tapir_bit_driver wp=0.5u wn=0.3u
xb1 d1 en enb b1 vrefp vrefn vdd vss tapir_bit_driver wp=0.3u wn=0.15u
xb0 d0 en enb b0 vrefp vrefn vdd vss tapir_bit_driver wp=0.3u wn=0.15u
xbe de en enb be vrefp vrefn vdd vss tapir_bit_driver wp=0.3u wn=0.15u

.ends tapir_driver

* ------------------------------------------------------------------------------
* One tri-state inverter with its pre-logic
* ------------------------------------------------------------------------------

* A 1 puts vrefp on the plate. With track high the PMOS gate sits at vdd
* (0.08 V above its vrefp source at 1.08 V) and the NMOS gate at 0 V (0.2 V
* below its vrefn source), so both stay off while the plate follows vin.
.subckt tapir_bit_driver d en enb b vrefp vrefn vdd vss wp=1u wn=0.5u

* gp = NAND(d, en)
mpa1 gp  d   vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
mpa2 gp  en  vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
mna1 gp  d   na  vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
mna2 na  en  vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* gn = NOR(d, enb)
mpo1 no  d   vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
mpo2 gn  enb no  vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
mno1 gn  d   vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
mno2 gn  enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output pair, n-well at vdd above vrefp
mp   b   gp  vrefp vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
mn   b   gn  vrefn vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends tapir_bit_driver

* ------------------------------------------------------------------------------
* Delay inverter
* ------------------------------------------------------------------------------

.subckt tapir_slow_inv a y vdd vss
* 0.5 um channels give about 0.7 ns a stage
mp y a vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
mn y a vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tapir_slow_inv
