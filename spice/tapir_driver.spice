* ==============================================================================
* tapir_driver.spice : tri-state bottom-plate drivers between the references
* ==============================================================================

.subckt tapir_driver db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 dbe track b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 be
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

mpe1 ene  track vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
mpe2 enb1 trd4  ene  vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
mne1 enb1 track vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
mne2 enb1 trd4  vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* en drives 11 NMOS gates of about 7 um in all, enb 11 PMOS gates of 14 um
mpi1 enb  enb1  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
mni1 enb  enb1  vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
mpi2 en   enb   vdd  vdd sg13_lv_pmos w=3u   l=0.13u as=1.02p  ad=1.02p  ps=6.68u pd=6.68u
mni2 en   enb   vss  vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
xcwen  en  vss cparasitic c=10f
xcwenb enb vss cparasitic c=10f

* ------------------------------------------------------------------------------
* Bit drivers
* ------------------------------------------------------------------------------

* The data inputs take the complement code (dac_n on the P side), so each
* driver is a plain stacked tri-state inverter with no pre-logic. Widths scale
* with the plate: 16 Cu takes 4 um PMOS and 2 um NMOS pairs, about 1.5 ns on
* the plate's share of the array.
xb9 db9 en enb b9 vrefp vrefn vdd vss tapir_bit_driver wp=4u   wn=2u
xb8 db8 en enb b8 vrefp vrefn vdd vss tapir_bit_driver wp=2u   wn=1u
xb7 db7 en enb b7 vrefp vrefn vdd vss tapir_bit_driver wp=1u   wn=0.5u
xb6 db6 en enb b6 vrefp vrefn vdd vss tapir_bit_driver wp=0.5u wn=0.3u
xb5 db5 en enb b5 vrefp vrefn vdd vss tapir_bit_driver wp=0.5u wn=0.3u
xb4 db4 en enb b4 vrefp vrefn vdd vss tapir_bit_driver wp=4u   wn=2u
xb3 db3 en enb b3 vrefp vrefn vdd vss tapir_bit_driver wp=2u   wn=1u
xb2 db2 en enb b2 vrefp vrefn vdd vss tapir_bit_driver wp=1u   wn=0.5u
xb1 db1 en enb b1 vrefp vrefn vdd vss tapir_bit_driver wp=0.5u wn=0.3u
xb0 db0 en enb b0 vrefp vrefn vdd vss tapir_bit_driver wp=0.5u wn=0.3u
xbe dbe en enb be vrefp vrefn vdd vss tapir_bit_driver wp=0.5u wn=0.3u

.ends tapir_driver

* ------------------------------------------------------------------------------
* One tri-state inverter with its pre-logic
* ------------------------------------------------------------------------------

* A 0 on db puts vrefp on the plate. With the driver disabled the PMOS gates
* sit at vdd, at least 0.08 V above their vrefp source, and the NMOS gates at
* 0 V, 0.2 V below their vrefn source, so the plate follows vin.
.subckt tapir_bit_driver db en enb b vrefp vrefn vdd vss wp=1u wn=0.5u

* enable devices next to the plate, so a disabled driver shows the plate only
* their drain junctions
mpd  pm  db  vrefp vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
mpe  b   enb pm    vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
mne  b   en  nm    vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
mnd  nm  db  vrefn vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends tapir_bit_driver

* ------------------------------------------------------------------------------
* Delay inverter
* ------------------------------------------------------------------------------

.subckt tapir_slow_inv a y vdd vss
* 0.5 um channels give about 0.7 ns a stage
mp y a vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
mn y a vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tapir_slow_inv
