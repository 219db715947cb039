* ==============================================================================
* tapir_sample.spice : bootstrapped sampling switches, top-plate reset, vcm
* ==============================================================================

* ------------------------------------------------------------------------------
* Logic gates
* ------------------------------------------------------------------------------

.subckt tapir_sample_inv a y vdd vss wn=0.5u wp=1u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} ; sized per instance
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} ; sized per instance
.ends tapir_sample_inv

.subckt tapir_sample_nand a b y vdd vss
xna y   a mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked, twice the inverter
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked, twice the inverter
xpa y   a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the inverter
xpb y   b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the inverter
.ends tapir_sample_nand

.subckt tapir_sample_nor a b y vdd vss
xna y   a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the inverter
xnb y   b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the inverter
xpa mid a vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stacked, twice the inverter
xpb y   b mid vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stacked, twice the inverter
.ends tapir_sample_nor

* ------------------------------------------------------------------------------
* Bootstrap gate generator
* ------------------------------------------------------------------------------

* Turn-off takes three steps. input_on opens the input gate, collapse then
* pulls boost_bottom down while boost_top, gate and pass_gate follow it, and
* only then does boost_on fall and discharge the gate through the cascode.
* Bringing the gate down to one rail first keeps every device within the rail.
* At turn-on kick is a short pulse that pulls pass_gate to ground while the
* clamp still holds boost_bottom, and xfollow then ties the two together.
.subckt tapir_sample_bootstrap in gate input_on input_on_b collapse clamp kick boost_on rail vdd vss cap_side=20u
xcap      boost_top    boost_bottom cap_cmim w={cap_side} l={cap_side}
xcharge   boost_top    gate         rail         boost_top    sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; recharges the capacitor within 10 ns
xpass     gate         pass_gate    boost_top    boost_top    sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u ; lets the gate line follow the collapse
xfollow   pass_gate    gate         boost_bottom vss          sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small node, near minimum
xkick     pass_gate    kick         vss          vss          sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small node, near minimum
xpullup   pass_gate    boost_on     rail         rail         sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; only drives pass_gate
xinput_n  in           input_on     boost_bottom vss          sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; carries low inputs
xinput_p  in           input_on_b   boost_bottom vdd          sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u ; carries mid-rail inputs at ss_cold
xcollapse boost_bottom collapse     vss          vss          sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slow enough for the gate line to follow
xclamp    boost_bottom clamp        vss          vss          sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u ; holds the plate while the gate line charges
xcascode  gate         rail         boost_on     vss          sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; discharges the gate line in under 1 ns

* wiring and wells
xctop    boost_top    vss cparasitic c=6f
xcbottom boost_bottom vss cparasitic c=10f
xcpass   pass_gate    vss cparasitic c=2f
.ends tapir_sample_bootstrap

* ------------------------------------------------------------------------------
* Sampling block
* ------------------------------------------------------------------------------

.subckt tapir_sample vin_p vin_n
+ b_p9 b_p8 b_p7 b_p6 b_p5 b_p4 b_p3 b_p2 b_p1 b_p0 be_p
+ b_n9 b_n8 b_n7 b_n6 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0 be_n
+ x_p y_p x_n y_n vcm track top_rst vrefp vrefn vdd vss

* track delay chain
xt1  track t1    vdd vss tapir_sample_inv wn=0.5u wp=1u   l=0.25u ; about 70 ps a stage at tt
xt2  t1    t2    vdd vss tapir_sample_inv wn=0.5u wp=1u   l=0.25u ; about 70 ps a stage at tt
xt3  t2    t3    vdd vss tapir_sample_inv wn=0.5u wp=1u   l=0.25u ; about 70 ps a stage at tt
xt4  t3    t4    vdd vss tapir_sample_inv wn=0.5u wp=1u   l=0.25u ; about 70 ps a stage at tt
xt5  t4    t5    vdd vss tapir_sample_inv wn=0.5u wp=1u   l=0.25u ; about 70 ps a stage at tt
xt6  t5    t6    vdd vss tapir_sample_inv wn=0.5u wp=1u   l=0.25u ; about 70 ps a stage at tt
xt7  t6    t7    vdd vss tapir_sample_inv wn=0.5u wp=1u   l=0.25u ; about 70 ps a stage at tt
xt8  t7    t8    vdd vss tapir_sample_inv wn=0.5u wp=1u   l=0.25u ; about 70 ps a stage at tt
xt9  t8    t9    vdd vss tapir_sample_inv wn=0.5u wp=1u   l=0.25u ; about 70 ps a stage at tt
xt10 t9    late  vdd vss tapir_sample_inv wn=0.5u wp=1u   l=0.25u ; about 70 ps a stage at tt
xt11 late  t11   vdd vss tapir_sample_inv wn=0.3u wp=0.6u l=0.5u  ; about 0.17 ns a stage, covers the collapse
xt12 t11   t12   vdd vss tapir_sample_inv wn=0.3u wp=0.6u l=0.5u  ; about 0.17 ns a stage, covers the collapse
xt13 t12   t13   vdd vss tapir_sample_inv wn=0.3u wp=0.6u l=0.5u  ; about 0.17 ns a stage, covers the collapse
xt14 t13   later vdd vss tapir_sample_inv wn=0.3u wp=0.6u l=0.5u  ; about 0.17 ns a stage, covers the collapse

* main gate timing
xinput_nand   t6    late   input_on_b  vdd  vss  tapir_sample_nand
xinput_inv    input_on_b   input_on    vdd  vss  tapir_sample_inv wn=1u wp=2u     ; drives two input gates
xcollapse_inv late         collapse    vdd  vss  tapir_sample_inv wn=1u wp=2u     ; drives two collapse devices
xclamp_nor    late  later  clamp       vdd  vss  tapir_sample_nor
xkick_nor     t7    late   kick        vdd  vss  tapir_sample_nor
xboost_nor    t6    later  boost_on_b  vdd  vss  tapir_sample_nor
xboost_inv    boost_on_b   boost_on    vdd  vss  tapir_sample_inv wn=1u wp=1u     ; sinks both gate lines

* top reset timing
xreset_inv1   top_rst             reset_b           vdd  vss  tapir_sample_inv wn=0.5u wp=1u
xreset_inv2   reset_b             reset_2           vdd  vss  tapir_sample_inv wn=0.5u wp=1u
xreset_inv3   reset_2             reset_3           vdd  vss  tapir_sample_inv wn=0.5u wp=1u
xreset_inv4   reset_3             reset_late        vdd  vss  tapir_sample_inv wn=0.5u wp=1u
xreset_pulse  reset_b reset_late  reset_kick        vdd  vss  tapir_sample_nor
xreset_nand   top_rst reset_late  reset_input_on_b  vdd  vss  tapir_sample_nand
xreset_input  reset_input_on_b    reset_input_on    vdd  vss  tapir_sample_inv wn=1u wp=2u
xreset_offinv reset_late          reset_off         vdd  vss  tapir_sample_inv wn=1u wp=2u   ; drives four PMOS gates
xreset_nor    top_rst reset_late  reset_on_b        vdd  vss  tapir_sample_nor
xreset_oninv  reset_on_b          reset_on          vdd  vss  tapir_sample_inv wn=1u wp=0.5u ; slow rise limits coupling into pass_gate

* boost rail
* The boost capacitors charge from vrefp rather than vdd, so the boosted nodes
* sit about 1 V apart at every supply and the edges that couple in stay inside
* the 1.32 V rating. vrefp also carries the DAC, so the recharge at the start
* of a conversion comes from the reservoir, and vrefp refills it through
* xrail_fill as a smooth current of a few uA. xrail_fill must also charge
* the empty reservoir within the 1 us of reset after power-up at ss_cold,
* where a 0.3/1 device left it short and the first trials and conversions
* read a top plate that had not been reset.
xrail_inv   top_rst    rail_load_b vdd  vss  tapir_sample_inv wn=0.5u wp=1u
xrail_load  boost_rail rail_load_b vrefp vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u ; tops up the reservoir while top_rst is high
xrail_fill  boost_rail vss         vrefp vdd sg13_lv_pmos w=1u   l=0.3u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; fills 3 pF within 1 us at ss_cold
xrail_cap   boost_rail vss         cap_cmim w=45u l=45u ; 3 pF, about 30 mV of sag a conversion

* gate generators
xbootstrap_p   vin_p gate_p   input_on       input_on_b       collapse  clamp     kick     boost_on boost_rail vdd vss tapir_sample_bootstrap cap_side=20u ; 0.6 pF keeps 0.86 of the rail on the gate
xbootstrap_n   vin_n gate_n   input_on       input_on_b       collapse  clamp     kick     boost_on boost_rail vdd vss tapir_sample_bootstrap cap_side=20u ; 0.6 pF keeps 0.86 of the rail on the gate
xbootstrap_top vcm   gate_top reset_input_on reset_input_on_b reset_off reset_off reset_kick reset_on boost_rail vdd vss tapir_sample_bootstrap cap_side=9u  ; 0.12 pF, gate stays within the rail of a top plate at 0.28 V

* main switches, p side
xsp9 vin_p gate_p b_p9 vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u ; 16 units of 0.3 um
xsp8 vin_p gate_p b_p8 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u  pd=5.48u  ; 8 units of 0.3 um
xsp7 vin_p gate_p b_p7 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u  pd=3.08u  ; 4 units of 0.3 um
xsp6 vin_p gate_p b_p6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u  ; 2 units of 0.3 um
xsp5 vin_p gate_p b_p5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; unit, same time constant on every bit
xsp4 vin_p gate_p b_p4 vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u ; 16 units of 0.3 um
xsp3 vin_p gate_p b_p3 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u  pd=5.48u  ; 8 units of 0.3 um
xsp2 vin_p gate_p b_p2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u  pd=3.08u  ; 4 units of 0.3 um
xsp1 vin_p gate_p b_p1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u  ; 2 units of 0.3 um
xsp0 vin_p gate_p b_p0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; unit
xspe vin_p gate_p be_p vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; unit

* main switches, n side
xsn9 vin_n gate_n b_n9 vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u ; 16 units of 0.3 um
xsn8 vin_n gate_n b_n8 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u  pd=5.48u  ; 8 units of 0.3 um
xsn7 vin_n gate_n b_n7 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u  pd=3.08u  ; 4 units of 0.3 um
xsn6 vin_n gate_n b_n6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u  ; 2 units of 0.3 um
xsn5 vin_n gate_n b_n5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; unit, same time constant on every bit
xsn4 vin_n gate_n b_n4 vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u ; 16 units of 0.3 um
xsn3 vin_n gate_n b_n3 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u  pd=5.48u  ; 8 units of 0.3 um
xsn2 vin_n gate_n b_n2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u  pd=3.08u  ; 4 units of 0.3 um
xsn1 vin_n gate_n b_n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u  ; 2 units of 0.3 um
xsn0 vin_n gate_n b_n0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; unit
xsne vin_n gate_n be_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; unit

* top-plate reset
* The boosted NMOS carries vcm at ss_cold. The PMOS balances the pull on vcm
* when the input step kicks one side up and the other down.
xrxp  x_p gate_top  vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 6 ns time constant on 1.5 pF at ss_cold
xryp  y_p gate_top  vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 6 ns time constant on 1.5 pF at ss_cold
xrxn  x_n gate_top  vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 6 ns time constant on 1.5 pF at ss_cold
xryn  y_n gate_top  vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 6 ns time constant on 1.5 pF at ss_cold
xrpxp x_p reset_off vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches the NMOS above vcm
xrpyp y_p reset_off vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches the NMOS above vcm
xrpxn x_n reset_off vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches the NMOS above vcm
xrpyn y_n reset_off vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches the NMOS above vcm

* common-mode generator
* The upper device sits 0.4 V higher on the same substrate, so it is 1.5 times
* wider to make up for its body effect.
xvcm_top  vrefp  vrefp  vcm    vss  sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 5.4 uA at tt, 8.3 uA at ff_hot
xvcm_bot  vcm    vcm    vrefn  vss  sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; 5.4 uA at tt, 8.3 uA at ff_hot
xdecap1   vcm    vss    cap_cmim w=40u l=40u ; 2.4 pF, keeps the reset draw to a few mV
xdecap2   vcm    vss    cap_cmim w=40u l=40u ; 2.4 pF, keeps the reset draw to a few mV

* wire loads
xcgate_p     gate_p     vss cparasitic c=25f ; along eleven switches
xcgate_n     gate_n     vss cparasitic c=25f ; along eleven switches
xcgate_top   gate_top   vss cparasitic c=20f ; to both arrays
xcvcm        vcm        vss cparasitic c=50f ; to both arrays
xcinput_on   input_on   vss cparasitic c=10f
xcinput_on_b input_on_b vss cparasitic c=10f
xccollapse   collapse   vss cparasitic c=10f
xcclamp      clamp      vss cparasitic c=10f
xcboost_on   boost_on   vss cparasitic c=10f
xcreset_off  reset_off  vss cparasitic c=20f ; four PMOS gates on both arrays
.ends tapir_sample
