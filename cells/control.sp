.subckt control CLK CS WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 ISO RWL AR0 AR1 AR2 AR3 DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 DW8 DW9 DW10 DW11 DW12 DW13 DW14 DW15 WLEN PRE_N WEN BOOST SAE SAI QLE VDDP VDD VSS

* clock buffer, 6 um pull-up for about 60 fF of flip-flop clock gates
xck1 CLK clkb VDDP VSS control_inv wn=0.9u wp=1.8u
xck2 clkb ck VDDP VSS control_inv wn=3u wp=6u

* input registers, reset straight from ISO
* ISO is used at VDD level and never buffered on VDDP, because VDDP can be anywhere from 0 V to VDD at wake.
xra0 A0 ck ISO AR0 VDDP VSS control_dff
xra1 A1 ck ISO AR1 VDDP VSS control_dff
xra2 A2 ck ISO AR2 VDDP VSS control_dff
xra3 A3 ck ISO AR3 VDDP VSS control_dff
xrwe WE ck ISO wr VDDP VSS control_dff
xrd0 D0 ck ISO DW0 VDDP VSS control_dff
xrd1 D1 ck ISO DW1 VDDP VSS control_dff
xrd2 D2 ck ISO DW2 VDDP VSS control_dff
xrd3 D3 ck ISO DW3 VDDP VSS control_dff
xrd4 D4 ck ISO DW4 VDDP VSS control_dff
xrd5 D5 ck ISO DW5 VDDP VSS control_dff
xrd6 D6 ck ISO DW6 VDDP VSS control_dff
xrd7 D7 ck ISO DW7 VDDP VSS control_dff
xrd8 D8 ck ISO DW8 VDDP VSS control_dff
xrd9 D9 ck ISO DW9 VDDP VSS control_dff
xrd10 D10 ck ISO DW10 VDDP VSS control_dff
xrd11 D11 ck ISO DW11 VDDP VSS control_dff
xrd12 D12 ck ISO DW12 VDDP VSS control_dff
xrd13 D13 ck ISO DW13 VDDP VSS control_dff
xrd14 D14 ck ISO DW14 VDDP VSS control_dff
xrd15 D15 ck ISO DW15 VDDP VSS control_dff

* cycle flag: set if CS is high and ISO low at the edge, cleared by ISO or the end of the cycle
xics CS csb VDDP VSS control_inv
xiso ISO isob VDDP VSS control_inv
xgon csb ISO start VDDP VSS control_nor2
xrgo isob doneb rgo VDDP VSS control_nand2
xgff start ck rgo goq VDDP VSS control_dff
* flag buffer, the flag fans out to seven gates
xgb1 goq gob VDDP VSS control_inv wn=0.45u wp=0.9u
xgb2 gob go VDDP VSS control_inv wn=1.2u wp=2.4u
xiwr wr wrb VDDP VSS control_inv

* delayed cycle flag, so precharge returns after the wordline has fallen
xgd1 go god1 VDDP VSS control_inv
xgd2 god1 god2 VDDP VSS control_inv
xgd3 god2 god3 VDDP VSS control_inv
xgd4 god3 god VDDP VSS control_inv

* precharge release
xpr1 go god pren_b VDDP VSS control_nor2 wn=0.6u wp=2.4u
* 4 um pull-up for an estimated 60 fF of precharge gates and wire
xpr2 pren_b PRE_N VDDP VSS control_inv wn=2u wp=4u

* wordline enable, ended by the replica in a read and by the write delay in a write
* It rises together with PRE_N, because the decoder delay keeps the wordline behind precharge release.
xstp wrb tripd wr wend stopb VDDP VSS control_aoi22
xwl1 go stopb wlen_b VDDP VSS control_nand2
xwl2 wlen_b WLEN VDDP VSS control_inv wn=0.6u wp=1.2u

* write driver enable and boost
xwe1 go wr wen_b VDDP VSS control_nand2
* both drivers sized for an estimated 60 fF over 16 columns
xwe2 wen_b WEN VDDP VSS control_inv wn=2u wp=4u
xbo1 go wr tripd boost_b VDDP VSS control_nand3
xbo2 boost_b BOOST VDDP VSS control_inv wn=2u wp=4u

* sense enable straight from the trip, isolation from the buffered trip
xrg1 go wrb rdgo_b VDDP VSS control_nand2
xrg2 rdgo_b rdgo VDDP VSS control_inv
xse1 rdgo trip sae_b VDDP VSS control_nand2 wn=1.5u wp=1.5u
* 8 um pull-up, the trip to SAE delay sets most of the split, so this path gets the largest driver
xse2 sae_b SAE VDDP VSS control_inv wn=4u wp=8u
xsi1 wr tripd go sai_b VDDP VSS control_oai21
xsi2 sai_b SAI VDDP VSS control_inv wn=2u wp=4u

* replica bitline
* 1 um precharge restores the line in well under a nanosecond
xrpre RBL PRE_N VDDP VDDP sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* 12 cells on RWL with Q tied to 0, so they discharge the replica line like a read of 0
xrc0 RBL VDD RWL VDD VSS replica_cell
xrc1 RBL VDD RWL VDD VSS replica_cell
xrc2 RBL VDD RWL VDD VSS replica_cell
xrc3 RBL VDD RWL VDD VSS replica_cell
xrc4 RBL VDD RWL VDD VSS replica_cell
xrc5 RBL VDD RWL VDD VSS replica_cell
xrc6 RBL VDD RWL VDD VSS replica_cell
xrc7 RBL VDD RWL VDD VSS replica_cell
xrc8 RBL VDD RWL VDD VSS replica_cell
xrc9 RBL VDD RWL VDD VSS replica_cell
xrc10 RBL VDD RWL VDD VSS replica_cell
xrc11 RBL VDD RWL VDD VSS replica_cell
xrc12 RBL VDD VSS VDD VSS replica_cell
xrc13 RBL VDD VSS VDD VSS replica_cell
xrc14 RBL VDD VSS VDD VSS replica_cell
xrc15 RBL VDD VSS VDD VSS replica_cell
* estimated wire and periphery load of a column (precharge, write driver, sense-amplifier inputs)
crbl RBL VSS 22f
* sense inverter 2.4/0.45 for a high switching point, so the trip comes early on the falling line
xsen RBL trip VDDP VSS control_inv wn=0.45u wp=2.4u
xtb1 trip tripb VDDP VSS control_inv wn=0.3u wp=0.6u
xtb2 tripb tripd VDDP VSS control_inv wn=0.9u wp=1.8u

* output latch pulse, opened by SAE and closed by its own delay, then the read ends
xc1 SAE c1 VDDP VSS control_inv
xc2 c1 c2 VDDP VSS control_inv
xc3 c2 c3 VDDP VSS control_inv
xc4 c3 c4 VDDP VSS control_inv
xc5 c4 c5 VDDP VSS control_inv
xc6 c5 c6 VDDP VSS control_inv
xc7 c6 c7 VDDP VSS control_inv
xc8 c7 c8 VDDP VSS control_inv
xc9 c8 c9 VDDP VSS control_inv
xc10 c9 c10 VDDP VSS control_inv
xc11 c10 c11 VDDP VSS control_inv
xc12 c11 c12 VDDP VSS control_inv
xql1 SAE c9 qle_b VDDP VSS control_nand2
xql2 qle_b QLE VDDP VSS control_inv wn=1u wp=2u

* write delay from the trip, long-channel inverters of about 140 ps a stage at tt
xl1 tripd l1 VDDP VSS control_slow
xl2 l1 l2 VDDP VSS control_slow
xl3 l2 l3 VDDP VSS control_slow
xl4 l3 wend VDDP VSS control_slow
* the write ends once the wordline has fallen through the decoder
xe1 wend e1 VDDP VSS control_inv
xe2 e1 e2 VDDP VSS control_inv
xe3 e2 e3 VDDP VSS control_inv
xe4 e3 e4 VDDP VSS control_inv
xe5 e4 e5 VDDP VSS control_inv
xe6 e5 e6 VDDP VSS control_inv
xe7 e6 e7 VDDP VSS control_inv
xe8 e7 e8 VDDP VSS control_inv
xe9 e8 e9 VDDP VSS control_inv
xe10 e9 twd VDDP VSS control_inv
xdone wrb c12 wr twd doneb VDDP VSS control_aoi22
.ends control

.subckt control_inv A Y VDDP VSS wn=0.3u wp=0.6u
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xp Y A VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
.ends control_inv

* l = 0.5 um for a long stage delay with few devices
.subckt control_slow A Y VDDP VSS
xn Y A VSS VSS sg13_lv_nmos w=0.3u l=0.5u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xp Y A VDDP VDDP sg13_lv_pmos w=0.6u l=0.5u ad=0.174p as=0.174p pd=1.78u ps=1.78u
.ends control_slow

.subckt control_nand2 A B Y VDDP VSS wn=0.6u wp=0.6u
xna n1 A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xnb Y B n1 VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xpa Y A VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpb Y B VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
.ends control_nand2

.subckt control_nand3 A B C Y VDDP VSS wn=0.9u wp=0.6u
xna n1 A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xnb n2 B n1 VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xnc Y C n2 VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xpa Y A VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpb Y B VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpc Y C VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
.ends control_nand3

.subckt control_nor2 A B Y VDDP VSS wn=0.3u wp=1.2u
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xpa p1 A VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpb Y B p1 VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
.ends control_nor2

* y = not (a1 a2 + b1 b2)
.subckt control_aoi22 A1 A2 B1 B2 Y VDDP VSS wn=0.6u wp=1.2u
xna1 na A1 VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xna2 Y A2 na VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xnb1 nb B1 VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xnb2 Y B2 nb VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xpa1 p1 A1 VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpa2 p1 A2 VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpb1 Y B1 p1 VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpb2 Y B2 p1 VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
.ends control_aoi22

* y = not ((a1 + a2) b)
.subckt control_oai21 A1 A2 B Y VDDP VSS wn=0.6u wp=1.2u
xna1 n1 A1 VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xna2 n1 A2 VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xnb Y B n1 VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xpa1 p1 A1 VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpa2 Y A2 p1 VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpb Y B VDDP VDDP sg13_lv_pmos w={wp/2} l=0.13u ad={wp/2*0.29e-6} as={wp/2*0.29e-6} pd={2*(wp/2+0.29e-6)} ps={2*(wp/2+0.29e-6)}
.ends control_oai21

* rising-edge flip-flop, asynchronous reset to 0
* The master resets to the state of a captured 0 as well, so Q stays low when R falls while CK is still high.
.subckt control_dff D CK R Q VDDP VSS
* minimum transfer gates, output nor with 0.9 um series pull-up for a fanout of a few gates
xckn ckb CK VSS VSS sg13_lv_nmos w={0.3u} l=0.13u ad={0.3u*0.29e-6} as={0.3u*0.29e-6} pd={2*(0.3u+0.29e-6)} ps={2*(0.3u+0.29e-6)}
xckp ckb CK VDDP VDDP sg13_lv_pmos w={0.45u} l=0.13u ad={0.45u*0.29e-6} as={0.45u*0.29e-6} pd={2*(0.45u+0.29e-6)} ps={2*(0.45u+0.29e-6)}
xrn rb R VSS VSS sg13_lv_nmos w={0.3u} l=0.13u ad={0.3u*0.29e-6} as={0.3u*0.29e-6} pd={2*(0.3u+0.29e-6)} ps={2*(0.3u+0.29e-6)}
xrp rb R VDDP VDDP sg13_lv_pmos w={0.45u} l=0.13u ad={0.45u*0.29e-6} as={0.45u*0.29e-6} pd={2*(0.45u+0.29e-6)} ps={2*(0.45u+0.29e-6)}
* master, open while CK is low
xt1n D ckb m1 VSS sg13_lv_nmos w={0.3u} l=0.13u ad={0.3u*0.29e-6} as={0.3u*0.29e-6} pd={2*(0.3u+0.29e-6)} ps={2*(0.3u+0.29e-6)}
xt1p D CK m1 VDDP sg13_lv_pmos w={0.3u} l=0.13u ad={0.3u*0.29e-6} as={0.3u*0.29e-6} pd={2*(0.3u+0.29e-6)} ps={2*(0.3u+0.29e-6)}
xm2a mn m1 VSS VSS sg13_lv_nmos w={0.45u} l=0.13u ad={0.45u*0.29e-6} as={0.45u*0.29e-6} pd={2*(0.45u+0.29e-6)} ps={2*(0.45u+0.29e-6)}
xm2b m2 rb mn VSS sg13_lv_nmos w={0.45u} l=0.13u ad={0.45u*0.29e-6} as={0.45u*0.29e-6} pd={2*(0.45u+0.29e-6)} ps={2*(0.45u+0.29e-6)}
xm2c m2 m1 VDDP VDDP sg13_lv_pmos w={0.45u} l=0.13u ad={0.45u*0.29e-6} as={0.45u*0.29e-6} pd={2*(0.45u+0.29e-6)} ps={2*(0.45u+0.29e-6)}
xm2d m2 rb VDDP VDDP sg13_lv_pmos w={0.45u} l=0.13u ad={0.45u*0.29e-6} as={0.45u*0.29e-6} pd={2*(0.45u+0.29e-6)} ps={2*(0.45u+0.29e-6)}
xmfn mf m2 VSS VSS sg13_lv_nmos w={0.3u} l=0.13u ad={0.3u*0.29e-6} as={0.3u*0.29e-6} pd={2*(0.3u+0.29e-6)} ps={2*(0.3u+0.29e-6)}
xmfp mf m2 VDDP VDDP sg13_lv_pmos w={0.45u} l=0.13u ad={0.45u*0.29e-6} as={0.45u*0.29e-6} pd={2*(0.45u+0.29e-6)} ps={2*(0.45u+0.29e-6)}
xt2n mf CK m1 VSS sg13_lv_nmos w={0.3u} l=0.13u ad={0.3u*0.29e-6} as={0.3u*0.29e-6} pd={2*(0.3u+0.29e-6)} ps={2*(0.3u+0.29e-6)}
xt2p mf ckb m1 VDDP sg13_lv_pmos w={0.3u} l=0.13u ad={0.3u*0.29e-6} as={0.3u*0.29e-6} pd={2*(0.3u+0.29e-6)} ps={2*(0.3u+0.29e-6)}
* slave, open while CK is high
xt3n m2 CK s1 VSS sg13_lv_nmos w={0.3u} l=0.13u ad={0.3u*0.29e-6} as={0.3u*0.29e-6} pd={2*(0.3u+0.29e-6)} ps={2*(0.3u+0.29e-6)}
xt3p m2 ckb s1 VDDP sg13_lv_pmos w={0.3u} l=0.13u ad={0.3u*0.29e-6} as={0.3u*0.29e-6} pd={2*(0.3u+0.29e-6)} ps={2*(0.3u+0.29e-6)}
xqa Q s1 VSS VSS sg13_lv_nmos w={0.3u} l=0.13u ad={0.3u*0.29e-6} as={0.3u*0.29e-6} pd={2*(0.3u+0.29e-6)} ps={2*(0.3u+0.29e-6)}
xqb Q R VSS VSS sg13_lv_nmos w={0.3u} l=0.13u ad={0.3u*0.29e-6} as={0.3u*0.29e-6} pd={2*(0.3u+0.29e-6)} ps={2*(0.3u+0.29e-6)}
xqc qp s1 VDDP VDDP sg13_lv_pmos w={0.9u} l=0.13u ad={0.9u*0.29e-6} as={0.9u*0.29e-6} pd={2*(0.9u+0.29e-6)} ps={2*(0.9u+0.29e-6)}
xqd Q R qp VDDP sg13_lv_pmos w={0.9u} l=0.13u ad={0.9u*0.29e-6} as={0.9u*0.29e-6} pd={2*(0.9u+0.29e-6)} ps={2*(0.9u+0.29e-6)}
xsfn sf Q VSS VSS sg13_lv_nmos w={0.3u} l=0.13u ad={0.3u*0.29e-6} as={0.3u*0.29e-6} pd={2*(0.3u+0.29e-6)} ps={2*(0.3u+0.29e-6)}
xsfp sf Q VDDP VDDP sg13_lv_pmos w={0.45u} l=0.13u ad={0.45u*0.29e-6} as={0.45u*0.29e-6} pd={2*(0.45u+0.29e-6)} ps={2*(0.45u+0.29e-6)}
xt4n sf ckb s1 VSS sg13_lv_nmos w={0.3u} l=0.13u ad={0.3u*0.29e-6} as={0.3u*0.29e-6} pd={2*(0.3u+0.29e-6)} ps={2*(0.3u+0.29e-6)}
xt4p sf CK s1 VDDP sg13_lv_pmos w={0.3u} l=0.13u ad={0.3u*0.29e-6} as={0.3u*0.29e-6} pd={2*(0.3u+0.29e-6)} ps={2*(0.3u+0.29e-6)}
.ends control_dff
