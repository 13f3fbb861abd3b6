* periphery gates in the kit's port order (output, inputs, VDD, VSS), sized by wn and wp
* Junction areas assume a 0.29 um diffusion beside each gate.

.subckt gate_inv Y A VDD VSS wn=0.3u wp=0.6u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w={wn} l={l} ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xp Y A VDD VDD sg13_lv_pmos w={wp} l={l} ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
.ends gate_inv

* B is nearest the output
.subckt gate_nand2 Y A B VDD VSS wn=0.6u wp=0.6u
xna n1 A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xnb Y B n1 VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
.ends gate_nand2

* C is nearest the output
.subckt gate_nand3 Y A B C VDD VSS wn=0.9u wp=0.6u
xna n1 A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xnb n2 B n1 VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xnc Y C n2 VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpc Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
.ends gate_nand3

* B is nearest the output
.subckt gate_nor2 Y A B VDD VSS wn=0.3u wp=1.2u
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xpa p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpb Y B p1 VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
.ends gate_nor2

* y = not (a1 a2 + b1 b2)
.subckt gate_a22oi Y A1 A2 B1 B2 VDD VSS wn=0.6u wp=1.2u
xna1 na A1 VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xna2 Y A2 na VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xnb1 nb B1 VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xnb2 Y B2 nb VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xpa1 p1 A1 VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpa2 p1 A2 VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpb1 Y B1 p1 VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpb2 Y B2 p1 VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
.ends gate_a22oi

* y = not ((a1 + a2) b1)
.subckt gate_o21ai Y A1 A2 B1 VDD VSS wn=0.6u wp=1.2u
xna1 n1 A1 VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xna2 n1 A2 VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xnb Y B1 n1 VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xpa1 p1 A1 VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpa2 Y A2 p1 VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpb Y B1 VDD VDD sg13_lv_pmos w={wp/2} l=0.13u ad={wp/2*0.29e-6} as={wp/2*0.29e-6} pd={2*(wp/2+0.29e-6)} ps={2*(wp/2+0.29e-6)}
.ends gate_o21ai

* rising-edge flip-flop with asynchronous reset to 0
* The master resets to the state of a captured 0 as well, so Q stays low when R falls while CK is still high.
* D reaches gates only: a pin held high while VDDP is down must find no junction into the VDDP well.
.subckt gate_dfr Q CK D R VDD VSS
xckn ckb CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xckp ckb CK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.1305p as=0.1305p pd=1.48u ps=1.48u
* master input, clocked inverter open while CK is low, m1 the complement of D
xi1p mi D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xi2p m1 CK mi VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xi2n m1 ckb ni VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xi1n ni D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
* master loop, m2 = nor(m1, R)
xm2a m2 m1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm2b m2 R VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm2c mp m1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xm2d m2 R mp VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmfn mf m2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmfp mf m2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.1305p as=0.1305p pd=1.48u ps=1.48u
xt2n mf CK m1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xt2p mf ckb m1 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
* slave, open while CK is high, output nor with 0.9 um series pull-up for a fanout of a few gates
xt3n mf CK s1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xt3p mf ckb s1 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xqa Q s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xqb Q R VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xqc qp s1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ad=0.261p as=0.261p pd=2.38u ps=2.38u
xqd Q R qp VDD sg13_lv_pmos w=0.9u l=0.13u ad=0.261p as=0.261p pd=2.38u ps=2.38u
xsfn sf Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xsfp sf Q VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.1305p as=0.1305p pd=1.48u ps=1.48u
xt4n sf ckb s1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xt4p sf CK s1 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
.ends gate_dfr

* latch, open while G is high and GB low, Q the complement of D
.subckt gate_latchi Q D G GB VDD VSS
xtn D G n1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xtp D GB n1 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xqn Q n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xqp Q n1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xfn fb Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xfp fb Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xkn fb GB n1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xkp fb G n1 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
.ends gate_latchi
