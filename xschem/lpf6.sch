v {xschem version=3.4.5 file_version=1.2 made by longleaf.blocks.lpf6 from params/lpf6.toml and params/lpf6_top.toml}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=iref}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=trim0}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=trim1}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=trim2}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=trim3}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=trim4}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=mode}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=vss}
C {ota.sym} 0 0 0 0 {name=Xota1}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l1 lab=sn1}
C {devices/lab_pin.sym} -80 40 0 0 {name=l2 lab=sp1}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l3 lab=op1}
C {devices/lab_pin.sym} 80 40 0 0 {name=l4 lab=on1}
C {devices/lab_pin.sym} -80 0 0 0 {name=l5 lab=vcm}
C {devices/lab_pin.sym} 0 80 0 0 {name=l6 lab=bias1}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 40 80 0 0 {name=l8 lab=vss}
C {capbank_s1p365_b5_f15_w0p42_st.sym} 500 0 0 0 {name=Xbankp1}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l9 lab=sp1}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l10 lab=op1}
C {devices/lab_pin.sym} 580 40 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 580 60 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l13 lab=trim0}
C {devices/lab_pin.sym} 420 0 0 0 {name=l14 lab=trim1}
C {devices/lab_pin.sym} 420 20 0 0 {name=l15 lab=trim2}
C {devices/lab_pin.sym} 420 40 0 0 {name=l16 lab=trim3}
C {devices/lab_pin.sym} 420 60 0 0 {name=l17 lab=trim4}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l18 lab=trimb0}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l19 lab=trimb1}
C {devices/lab_pin.sym} 580 -20 0 0 {name=l20 lab=trimb2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 lab=trimb3}
C {devices/lab_pin.sym} 580 20 0 0 {name=l22 lab=trimb4}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 1000 0 0 0 {name=Xlegp1_1}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l23 lab=inn}
C {devices/lab_pin.sym} 920 0 0 0 {name=l24 lab=sp1}
C {devices/lab_pin.sym} 1080 -20 0 0 {name=l25 lab=modeb}
C {devices/lab_pin.sym} 920 20 0 0 {name=l26 lab=mode}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l27 lab=vss}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 1500 0 0 0 {name=Xlegp1_2}
C {devices/lab_pin.sym} 1420 -20 0 0 {name=l28 lab=inn}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l29 lab=sp1}
C {devices/lab_pin.sym} 1580 -20 0 0 {name=l30 lab=modeb}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l31 lab=mode}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l32 lab=vss}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 2000 0 0 0 {name=Xlegp1_3}
C {devices/lab_pin.sym} 1920 -20 0 0 {name=l33 lab=op2}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l34 lab=sp1}
C {devices/lab_pin.sym} 2080 -20 0 0 {name=l35 lab=modeb}
C {devices/lab_pin.sym} 1920 20 0 0 {name=l36 lab=mode}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l37 lab=vss}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 2500 0 0 0 {name=Xlegp1_4}
C {devices/lab_pin.sym} 2420 -20 0 0 {name=l38 lab=op1}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l39 lab=sp1}
C {devices/lab_pin.sym} 2580 -20 0 0 {name=l40 lab=modeb}
C {devices/lab_pin.sym} 2420 20 0 0 {name=l41 lab=mode}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l42 lab=vss}
C {capbank_s1p365_b5_f15_w0p42_st.sym} 3000 0 0 0 {name=Xbankn1}
C {devices/lab_pin.sym} 2920 -60 0 0 {name=l43 lab=sn1}
C {devices/lab_pin.sym} 2920 -40 0 0 {name=l44 lab=on1}
C {devices/lab_pin.sym} 3080 40 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 3080 60 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2920 -20 0 0 {name=l47 lab=trim0}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l48 lab=trim1}
C {devices/lab_pin.sym} 2920 20 0 0 {name=l49 lab=trim2}
C {devices/lab_pin.sym} 2920 40 0 0 {name=l50 lab=trim3}
C {devices/lab_pin.sym} 2920 60 0 0 {name=l51 lab=trim4}
C {devices/lab_pin.sym} 3080 -60 0 0 {name=l52 lab=trimb0}
C {devices/lab_pin.sym} 3080 -40 0 0 {name=l53 lab=trimb1}
C {devices/lab_pin.sym} 3080 -20 0 0 {name=l54 lab=trimb2}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l55 lab=trimb3}
C {devices/lab_pin.sym} 3080 20 0 0 {name=l56 lab=trimb4}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 3500 0 0 0 {name=Xlegn1_1}
C {devices/lab_pin.sym} 3420 -20 0 0 {name=l57 lab=inp}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l58 lab=sn1}
C {devices/lab_pin.sym} 3580 -20 0 0 {name=l59 lab=modeb}
C {devices/lab_pin.sym} 3420 20 0 0 {name=l60 lab=mode}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l61 lab=vss}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 0 300 0 0 {name=Xlegn1_2}
C {devices/lab_pin.sym} -80 280 0 0 {name=l62 lab=inp}
C {devices/lab_pin.sym} -80 300 0 0 {name=l63 lab=sn1}
C {devices/lab_pin.sym} 80 280 0 0 {name=l64 lab=modeb}
C {devices/lab_pin.sym} -80 320 0 0 {name=l65 lab=mode}
C {devices/lab_pin.sym} 80 300 0 0 {name=l66 lab=vss}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 500 300 0 0 {name=Xlegn1_3}
C {devices/lab_pin.sym} 420 280 0 0 {name=l67 lab=on2}
C {devices/lab_pin.sym} 420 300 0 0 {name=l68 lab=sn1}
C {devices/lab_pin.sym} 580 280 0 0 {name=l69 lab=modeb}
C {devices/lab_pin.sym} 420 320 0 0 {name=l70 lab=mode}
C {devices/lab_pin.sym} 580 300 0 0 {name=l71 lab=vss}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 1000 300 0 0 {name=Xlegn1_4}
C {devices/lab_pin.sym} 920 280 0 0 {name=l72 lab=on1}
C {devices/lab_pin.sym} 920 300 0 0 {name=l73 lab=sn1}
C {devices/lab_pin.sym} 1080 280 0 0 {name=l74 lab=modeb}
C {devices/lab_pin.sym} 920 320 0 0 {name=l75 lab=mode}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l76 lab=vss}
C {ota.sym} 1500 300 0 0 {name=Xota2}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l77 lab=sn2}
C {devices/lab_pin.sym} 1420 340 0 0 {name=l78 lab=sp2}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l79 lab=op2}
C {devices/lab_pin.sym} 1580 340 0 0 {name=l80 lab=on2}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l81 lab=vcm}
C {devices/lab_pin.sym} 1500 380 0 0 {name=l82 lab=bias2}
C {devices/lab_pin.sym} 1500 220 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1540 380 0 0 {name=l84 lab=vss}
C {capbank_s2p655_b5_f15_w0p75_st.sym} 2000 300 0 0 {name=Xbankp2}
C {devices/lab_pin.sym} 1920 240 0 0 {name=l85 lab=sp2}
C {devices/lab_pin.sym} 1920 260 0 0 {name=l86 lab=op2}
C {devices/lab_pin.sym} 2080 340 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2080 360 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1920 280 0 0 {name=l89 lab=trim0}
C {devices/lab_pin.sym} 1920 300 0 0 {name=l90 lab=trim1}
C {devices/lab_pin.sym} 1920 320 0 0 {name=l91 lab=trim2}
C {devices/lab_pin.sym} 1920 340 0 0 {name=l92 lab=trim3}
C {devices/lab_pin.sym} 1920 360 0 0 {name=l93 lab=trim4}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l94 lab=trimb0}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l95 lab=trimb1}
C {devices/lab_pin.sym} 2080 280 0 0 {name=l96 lab=trimb2}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l97 lab=trimb3}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l98 lab=trimb4}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 2500 300 0 0 {name=Xlegp2_1}
C {devices/lab_pin.sym} 2420 280 0 0 {name=l99 lab=on1}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l100 lab=sp2}
C {devices/lab_pin.sym} 2580 280 0 0 {name=l101 lab=modeb}
C {devices/lab_pin.sym} 2420 320 0 0 {name=l102 lab=mode}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l103 lab=vss}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 3000 300 0 0 {name=Xlegp2_2}
C {devices/lab_pin.sym} 2920 280 0 0 {name=l104 lab=op3}
C {devices/lab_pin.sym} 2920 300 0 0 {name=l105 lab=sp2}
C {devices/lab_pin.sym} 3080 280 0 0 {name=l106 lab=modeb}
C {devices/lab_pin.sym} 2920 320 0 0 {name=l107 lab=mode}
C {devices/lab_pin.sym} 3080 300 0 0 {name=l108 lab=vss}
C {capbank_s2p655_b5_f15_w0p75_st.sym} 3500 300 0 0 {name=Xbankn2}
C {devices/lab_pin.sym} 3420 240 0 0 {name=l109 lab=sn2}
C {devices/lab_pin.sym} 3420 260 0 0 {name=l110 lab=on2}
C {devices/lab_pin.sym} 3580 340 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 3580 360 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 3420 280 0 0 {name=l113 lab=trim0}
C {devices/lab_pin.sym} 3420 300 0 0 {name=l114 lab=trim1}
C {devices/lab_pin.sym} 3420 320 0 0 {name=l115 lab=trim2}
C {devices/lab_pin.sym} 3420 340 0 0 {name=l116 lab=trim3}
C {devices/lab_pin.sym} 3420 360 0 0 {name=l117 lab=trim4}
C {devices/lab_pin.sym} 3580 240 0 0 {name=l118 lab=trimb0}
C {devices/lab_pin.sym} 3580 260 0 0 {name=l119 lab=trimb1}
C {devices/lab_pin.sym} 3580 280 0 0 {name=l120 lab=trimb2}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l121 lab=trimb3}
C {devices/lab_pin.sym} 3580 320 0 0 {name=l122 lab=trimb4}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 0 600 0 0 {name=Xlegn2_1}
C {devices/lab_pin.sym} -80 580 0 0 {name=l123 lab=op1}
C {devices/lab_pin.sym} -80 600 0 0 {name=l124 lab=sn2}
C {devices/lab_pin.sym} 80 580 0 0 {name=l125 lab=modeb}
C {devices/lab_pin.sym} -80 620 0 0 {name=l126 lab=mode}
C {devices/lab_pin.sym} 80 600 0 0 {name=l127 lab=vss}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 500 600 0 0 {name=Xlegn2_2}
C {devices/lab_pin.sym} 420 580 0 0 {name=l128 lab=on3}
C {devices/lab_pin.sym} 420 600 0 0 {name=l129 lab=sn2}
C {devices/lab_pin.sym} 580 580 0 0 {name=l130 lab=modeb}
C {devices/lab_pin.sym} 420 620 0 0 {name=l131 lab=mode}
C {devices/lab_pin.sym} 580 600 0 0 {name=l132 lab=vss}
C {ota.sym} 1000 600 0 0 {name=Xota3}
C {devices/lab_pin.sym} 920 560 0 0 {name=l133 lab=sn3}
C {devices/lab_pin.sym} 920 640 0 0 {name=l134 lab=sp3}
C {devices/lab_pin.sym} 1080 560 0 0 {name=l135 lab=op3}
C {devices/lab_pin.sym} 1080 640 0 0 {name=l136 lab=on3}
C {devices/lab_pin.sym} 920 600 0 0 {name=l137 lab=vcm}
C {devices/lab_pin.sym} 1000 680 0 0 {name=l138 lab=bias3}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1040 680 0 0 {name=l140 lab=vss}
C {capbank_s3p64_b5_f15_w1p04_st.sym} 1500 600 0 0 {name=Xbankp3}
C {devices/lab_pin.sym} 1420 540 0 0 {name=l141 lab=sp3}
C {devices/lab_pin.sym} 1420 560 0 0 {name=l142 lab=op3}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l144 lab=vss}
C {devices/lab_pin.sym} 1420 580 0 0 {name=l145 lab=trim0}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l146 lab=trim1}
C {devices/lab_pin.sym} 1420 620 0 0 {name=l147 lab=trim2}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l148 lab=trim3}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l149 lab=trim4}
C {devices/lab_pin.sym} 1580 540 0 0 {name=l150 lab=trimb0}
C {devices/lab_pin.sym} 1580 560 0 0 {name=l151 lab=trimb1}
C {devices/lab_pin.sym} 1580 580 0 0 {name=l152 lab=trimb2}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l153 lab=trimb3}
C {devices/lab_pin.sym} 1580 620 0 0 {name=l154 lab=trimb4}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 2000 600 0 0 {name=Xlegp3_1}
C {devices/lab_pin.sym} 1920 580 0 0 {name=l155 lab=on2}
C {devices/lab_pin.sym} 1920 600 0 0 {name=l156 lab=sp3}
C {devices/lab_pin.sym} 2080 580 0 0 {name=l157 lab=modeb}
C {devices/lab_pin.sym} 1920 620 0 0 {name=l158 lab=mode}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l159 lab=vss}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 2500 600 0 0 {name=Xlegp3_2}
C {devices/lab_pin.sym} 2420 580 0 0 {name=l160 lab=op4}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l161 lab=sp3}
C {devices/lab_pin.sym} 2580 580 0 0 {name=l162 lab=modeb}
C {devices/lab_pin.sym} 2420 620 0 0 {name=l163 lab=mode}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l164 lab=vss}
C {capbank_s3p64_b5_f15_w1p04_st.sym} 3000 600 0 0 {name=Xbankn3}
C {devices/lab_pin.sym} 2920 540 0 0 {name=l165 lab=sn3}
C {devices/lab_pin.sym} 2920 560 0 0 {name=l166 lab=on3}
C {devices/lab_pin.sym} 3080 640 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 3080 660 0 0 {name=l168 lab=vss}
C {devices/lab_pin.sym} 2920 580 0 0 {name=l169 lab=trim0}
C {devices/lab_pin.sym} 2920 600 0 0 {name=l170 lab=trim1}
C {devices/lab_pin.sym} 2920 620 0 0 {name=l171 lab=trim2}
C {devices/lab_pin.sym} 2920 640 0 0 {name=l172 lab=trim3}
C {devices/lab_pin.sym} 2920 660 0 0 {name=l173 lab=trim4}
C {devices/lab_pin.sym} 3080 540 0 0 {name=l174 lab=trimb0}
C {devices/lab_pin.sym} 3080 560 0 0 {name=l175 lab=trimb1}
C {devices/lab_pin.sym} 3080 580 0 0 {name=l176 lab=trimb2}
C {devices/lab_pin.sym} 3080 600 0 0 {name=l177 lab=trimb3}
C {devices/lab_pin.sym} 3080 620 0 0 {name=l178 lab=trimb4}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 3500 600 0 0 {name=Xlegn3_1}
C {devices/lab_pin.sym} 3420 580 0 0 {name=l179 lab=op2}
C {devices/lab_pin.sym} 3420 600 0 0 {name=l180 lab=sn3}
C {devices/lab_pin.sym} 3580 580 0 0 {name=l181 lab=modeb}
C {devices/lab_pin.sym} 3420 620 0 0 {name=l182 lab=mode}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l183 lab=vss}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 0 900 0 0 {name=Xlegn3_2}
C {devices/lab_pin.sym} -80 880 0 0 {name=l184 lab=on4}
C {devices/lab_pin.sym} -80 900 0 0 {name=l185 lab=sn3}
C {devices/lab_pin.sym} 80 880 0 0 {name=l186 lab=modeb}
C {devices/lab_pin.sym} -80 920 0 0 {name=l187 lab=mode}
C {devices/lab_pin.sym} 80 900 0 0 {name=l188 lab=vss}
C {ota.sym} 500 900 0 0 {name=Xota4}
C {devices/lab_pin.sym} 420 860 0 0 {name=l189 lab=sn4}
C {devices/lab_pin.sym} 420 940 0 0 {name=l190 lab=sp4}
C {devices/lab_pin.sym} 580 860 0 0 {name=l191 lab=op4}
C {devices/lab_pin.sym} 580 940 0 0 {name=l192 lab=on4}
C {devices/lab_pin.sym} 420 900 0 0 {name=l193 lab=vcm}
C {devices/lab_pin.sym} 500 980 0 0 {name=l194 lab=bias4}
C {devices/lab_pin.sym} 500 820 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 540 980 0 0 {name=l196 lab=vss}
C {capbank_s2p815_b5_f15_w0p8_st.sym} 1000 900 0 0 {name=Xbankp4}
C {devices/lab_pin.sym} 920 840 0 0 {name=l197 lab=sp4}
C {devices/lab_pin.sym} 920 860 0 0 {name=l198 lab=op4}
C {devices/lab_pin.sym} 1080 940 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 1080 960 0 0 {name=l200 lab=vss}
C {devices/lab_pin.sym} 920 880 0 0 {name=l201 lab=trim0}
C {devices/lab_pin.sym} 920 900 0 0 {name=l202 lab=trim1}
C {devices/lab_pin.sym} 920 920 0 0 {name=l203 lab=trim2}
C {devices/lab_pin.sym} 920 940 0 0 {name=l204 lab=trim3}
C {devices/lab_pin.sym} 920 960 0 0 {name=l205 lab=trim4}
C {devices/lab_pin.sym} 1080 840 0 0 {name=l206 lab=trimb0}
C {devices/lab_pin.sym} 1080 860 0 0 {name=l207 lab=trimb1}
C {devices/lab_pin.sym} 1080 880 0 0 {name=l208 lab=trimb2}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l209 lab=trimb3}
C {devices/lab_pin.sym} 1080 920 0 0 {name=l210 lab=trimb4}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 1500 900 0 0 {name=Xlegp4_1}
C {devices/lab_pin.sym} 1420 880 0 0 {name=l211 lab=on3}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l212 lab=sp4}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l213 lab=modeb}
C {devices/lab_pin.sym} 1420 920 0 0 {name=l214 lab=mode}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l215 lab=vss}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 2000 900 0 0 {name=Xlegp4_2}
C {devices/lab_pin.sym} 1920 880 0 0 {name=l216 lab=op5}
C {devices/lab_pin.sym} 1920 900 0 0 {name=l217 lab=sp4}
C {devices/lab_pin.sym} 2080 880 0 0 {name=l218 lab=modeb}
C {devices/lab_pin.sym} 1920 920 0 0 {name=l219 lab=mode}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l220 lab=vss}
C {capbank_s2p815_b5_f15_w0p8_st.sym} 2500 900 0 0 {name=Xbankn4}
C {devices/lab_pin.sym} 2420 840 0 0 {name=l221 lab=sn4}
C {devices/lab_pin.sym} 2420 860 0 0 {name=l222 lab=on4}
C {devices/lab_pin.sym} 2580 940 0 0 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 2580 960 0 0 {name=l224 lab=vss}
C {devices/lab_pin.sym} 2420 880 0 0 {name=l225 lab=trim0}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l226 lab=trim1}
C {devices/lab_pin.sym} 2420 920 0 0 {name=l227 lab=trim2}
C {devices/lab_pin.sym} 2420 940 0 0 {name=l228 lab=trim3}
C {devices/lab_pin.sym} 2420 960 0 0 {name=l229 lab=trim4}
C {devices/lab_pin.sym} 2580 840 0 0 {name=l230 lab=trimb0}
C {devices/lab_pin.sym} 2580 860 0 0 {name=l231 lab=trimb1}
C {devices/lab_pin.sym} 2580 880 0 0 {name=l232 lab=trimb2}
C {devices/lab_pin.sym} 2580 900 0 0 {name=l233 lab=trimb3}
C {devices/lab_pin.sym} 2580 920 0 0 {name=l234 lab=trimb4}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 3000 900 0 0 {name=Xlegn4_1}
C {devices/lab_pin.sym} 2920 880 0 0 {name=l235 lab=op3}
C {devices/lab_pin.sym} 2920 900 0 0 {name=l236 lab=sn4}
C {devices/lab_pin.sym} 3080 880 0 0 {name=l237 lab=modeb}
C {devices/lab_pin.sym} 2920 920 0 0 {name=l238 lab=mode}
C {devices/lab_pin.sym} 3080 900 0 0 {name=l239 lab=vss}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 3500 900 0 0 {name=Xlegn4_2}
C {devices/lab_pin.sym} 3420 880 0 0 {name=l240 lab=on5}
C {devices/lab_pin.sym} 3420 900 0 0 {name=l241 lab=sn4}
C {devices/lab_pin.sym} 3580 880 0 0 {name=l242 lab=modeb}
C {devices/lab_pin.sym} 3420 920 0 0 {name=l243 lab=mode}
C {devices/lab_pin.sym} 3580 900 0 0 {name=l244 lab=vss}
C {ota.sym} 0 1200 0 0 {name=Xota5}
C {devices/lab_pin.sym} -80 1160 0 0 {name=l245 lab=sn5}
C {devices/lab_pin.sym} -80 1240 0 0 {name=l246 lab=sp5}
C {devices/lab_pin.sym} 80 1160 0 0 {name=l247 lab=op5}
C {devices/lab_pin.sym} 80 1240 0 0 {name=l248 lab=on5}
C {devices/lab_pin.sym} -80 1200 0 0 {name=l249 lab=vcm}
C {devices/lab_pin.sym} 0 1280 0 0 {name=l250 lab=bias5}
C {devices/lab_pin.sym} 0 1120 0 0 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 40 1280 0 0 {name=l252 lab=vss}
C {capbank_s2p58_b5_f15_w0p73_st.sym} 500 1200 0 0 {name=Xbankp5}
C {devices/lab_pin.sym} 420 1140 0 0 {name=l253 lab=sp5}
C {devices/lab_pin.sym} 420 1160 0 0 {name=l254 lab=op5}
C {devices/lab_pin.sym} 580 1240 0 0 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 580 1260 0 0 {name=l256 lab=vss}
C {devices/lab_pin.sym} 420 1180 0 0 {name=l257 lab=trim0}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l258 lab=trim1}
C {devices/lab_pin.sym} 420 1220 0 0 {name=l259 lab=trim2}
C {devices/lab_pin.sym} 420 1240 0 0 {name=l260 lab=trim3}
C {devices/lab_pin.sym} 420 1260 0 0 {name=l261 lab=trim4}
C {devices/lab_pin.sym} 580 1140 0 0 {name=l262 lab=trimb0}
C {devices/lab_pin.sym} 580 1160 0 0 {name=l263 lab=trimb1}
C {devices/lab_pin.sym} 580 1180 0 0 {name=l264 lab=trimb2}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l265 lab=trimb3}
C {devices/lab_pin.sym} 580 1220 0 0 {name=l266 lab=trimb4}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 1000 1200 0 0 {name=Xlegp5_1}
C {devices/lab_pin.sym} 920 1180 0 0 {name=l267 lab=on4}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l268 lab=sp5}
C {devices/lab_pin.sym} 1080 1180 0 0 {name=l269 lab=modeb}
C {devices/lab_pin.sym} 920 1220 0 0 {name=l270 lab=mode}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l271 lab=vss}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 1500 1200 0 0 {name=Xlegp5_2}
C {devices/lab_pin.sym} 1420 1180 0 0 {name=l272 lab=outp}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l273 lab=sp5}
C {devices/lab_pin.sym} 1580 1180 0 0 {name=l274 lab=modeb}
C {devices/lab_pin.sym} 1420 1220 0 0 {name=l275 lab=mode}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l276 lab=vss}
C {capbank_s2p58_b5_f15_w0p73_st.sym} 2000 1200 0 0 {name=Xbankn5}
C {devices/lab_pin.sym} 1920 1140 0 0 {name=l277 lab=sn5}
C {devices/lab_pin.sym} 1920 1160 0 0 {name=l278 lab=on5}
C {devices/lab_pin.sym} 2080 1240 0 0 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 2080 1260 0 0 {name=l280 lab=vss}
C {devices/lab_pin.sym} 1920 1180 0 0 {name=l281 lab=trim0}
C {devices/lab_pin.sym} 1920 1200 0 0 {name=l282 lab=trim1}
C {devices/lab_pin.sym} 1920 1220 0 0 {name=l283 lab=trim2}
C {devices/lab_pin.sym} 1920 1240 0 0 {name=l284 lab=trim3}
C {devices/lab_pin.sym} 1920 1260 0 0 {name=l285 lab=trim4}
C {devices/lab_pin.sym} 2080 1140 0 0 {name=l286 lab=trimb0}
C {devices/lab_pin.sym} 2080 1160 0 0 {name=l287 lab=trimb1}
C {devices/lab_pin.sym} 2080 1180 0 0 {name=l288 lab=trimb2}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l289 lab=trimb3}
C {devices/lab_pin.sym} 2080 1220 0 0 {name=l290 lab=trimb4}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 2500 1200 0 0 {name=Xlegn5_1}
C {devices/lab_pin.sym} 2420 1180 0 0 {name=l291 lab=op4}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l292 lab=sn5}
C {devices/lab_pin.sym} 2580 1180 0 0 {name=l293 lab=modeb}
C {devices/lab_pin.sym} 2420 1220 0 0 {name=l294 lab=mode}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l295 lab=vss}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 3000 1200 0 0 {name=Xlegn5_2}
C {devices/lab_pin.sym} 2920 1180 0 0 {name=l296 lab=outn}
C {devices/lab_pin.sym} 2920 1200 0 0 {name=l297 lab=sn5}
C {devices/lab_pin.sym} 3080 1180 0 0 {name=l298 lab=modeb}
C {devices/lab_pin.sym} 2920 1220 0 0 {name=l299 lab=mode}
C {devices/lab_pin.sym} 3080 1200 0 0 {name=l300 lab=vss}
C {ota.sym} 3500 1200 0 0 {name=Xota6}
C {devices/lab_pin.sym} 3420 1160 0 0 {name=l301 lab=sn6}
C {devices/lab_pin.sym} 3420 1240 0 0 {name=l302 lab=sp6}
C {devices/lab_pin.sym} 3580 1160 0 0 {name=l303 lab=outp}
C {devices/lab_pin.sym} 3580 1240 0 0 {name=l304 lab=outn}
C {devices/lab_pin.sym} 3420 1200 0 0 {name=l305 lab=vcm}
C {devices/lab_pin.sym} 3500 1280 0 0 {name=l306 lab=bias6}
C {devices/lab_pin.sym} 3500 1120 0 0 {name=l307 lab=vdd}
C {devices/lab_pin.sym} 3540 1280 0 0 {name=l308 lab=vss}
C {capbank_s1p425_b5_f15_w0p42_st.sym} 0 1500 0 0 {name=Xbankp6}
C {devices/lab_pin.sym} -80 1440 0 0 {name=l309 lab=sp6}
C {devices/lab_pin.sym} -80 1460 0 0 {name=l310 lab=outp}
C {devices/lab_pin.sym} 80 1540 0 0 {name=l311 lab=vdd}
C {devices/lab_pin.sym} 80 1560 0 0 {name=l312 lab=vss}
C {devices/lab_pin.sym} -80 1480 0 0 {name=l313 lab=trim0}
C {devices/lab_pin.sym} -80 1500 0 0 {name=l314 lab=trim1}
C {devices/lab_pin.sym} -80 1520 0 0 {name=l315 lab=trim2}
C {devices/lab_pin.sym} -80 1540 0 0 {name=l316 lab=trim3}
C {devices/lab_pin.sym} -80 1560 0 0 {name=l317 lab=trim4}
C {devices/lab_pin.sym} 80 1440 0 0 {name=l318 lab=trimb0}
C {devices/lab_pin.sym} 80 1460 0 0 {name=l319 lab=trimb1}
C {devices/lab_pin.sym} 80 1480 0 0 {name=l320 lab=trimb2}
C {devices/lab_pin.sym} 80 1500 0 0 {name=l321 lab=trimb3}
C {devices/lab_pin.sym} 80 1520 0 0 {name=l322 lab=trimb4}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 500 1500 0 0 {name=Xlegp6_1}
C {devices/lab_pin.sym} 420 1480 0 0 {name=l323 lab=on5}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l324 lab=sp6}
C {devices/lab_pin.sym} 580 1480 0 0 {name=l325 lab=modeb}
C {devices/lab_pin.sym} 420 1520 0 0 {name=l326 lab=mode}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l327 lab=vss}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 1000 1500 0 0 {name=Xlegp6_2}
C {devices/lab_pin.sym} 920 1480 0 0 {name=l328 lab=outp}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l329 lab=sp6}
C {devices/lab_pin.sym} 1080 1480 0 0 {name=l330 lab=modeb}
C {devices/lab_pin.sym} 920 1520 0 0 {name=l331 lab=mode}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l332 lab=vss}
C {capbank_s1p425_b5_f15_w0p42_st.sym} 1500 1500 0 0 {name=Xbankn6}
C {devices/lab_pin.sym} 1420 1440 0 0 {name=l333 lab=sn6}
C {devices/lab_pin.sym} 1420 1460 0 0 {name=l334 lab=outn}
C {devices/lab_pin.sym} 1580 1540 0 0 {name=l335 lab=vdd}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l336 lab=vss}
C {devices/lab_pin.sym} 1420 1480 0 0 {name=l337 lab=trim0}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l338 lab=trim1}
C {devices/lab_pin.sym} 1420 1520 0 0 {name=l339 lab=trim2}
C {devices/lab_pin.sym} 1420 1540 0 0 {name=l340 lab=trim3}
C {devices/lab_pin.sym} 1420 1560 0 0 {name=l341 lab=trim4}
C {devices/lab_pin.sym} 1580 1440 0 0 {name=l342 lab=trimb0}
C {devices/lab_pin.sym} 1580 1460 0 0 {name=l343 lab=trimb1}
C {devices/lab_pin.sym} 1580 1480 0 0 {name=l344 lab=trimb2}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l345 lab=trimb3}
C {devices/lab_pin.sym} 1580 1520 0 0 {name=l346 lab=trimb4}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 2000 1500 0 0 {name=Xlegn6_1}
C {devices/lab_pin.sym} 1920 1480 0 0 {name=l347 lab=op5}
C {devices/lab_pin.sym} 1920 1500 0 0 {name=l348 lab=sn6}
C {devices/lab_pin.sym} 2080 1480 0 0 {name=l349 lab=modeb}
C {devices/lab_pin.sym} 1920 1520 0 0 {name=l350 lab=mode}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l351 lab=vss}
C {onehot_w0p35_l2p695_n4_t3_4_s4_nf2.sym} 2500 1500 0 0 {name=Xlegn6_2}
C {devices/lab_pin.sym} 2420 1480 0 0 {name=l352 lab=outn}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l353 lab=sn6}
C {devices/lab_pin.sym} 2580 1480 0 0 {name=l354 lab=modeb}
C {devices/lab_pin.sym} 2420 1520 0 0 {name=l355 lab=mode}
C {devices/lab_pin.sym} 2580 1500 0 0 {name=l356 lab=vss}
C {mirror_nfet5_w2_l4_r1_1_1_1_1_1_1_d1.sym} 3000 1500 0 0 {name=Xbias}
C {devices/lab_pin.sym} 2920 1460 0 0 {name=l357 lab=iref}
C {devices/lab_pin.sym} 2920 1480 0 0 {name=l358 lab=copy1}
C {devices/lab_pin.sym} 2920 1500 0 0 {name=l359 lab=copy2}
C {devices/lab_pin.sym} 2920 1520 0 0 {name=l360 lab=copy3}
C {devices/lab_pin.sym} 2920 1540 0 0 {name=l361 lab=copy4}
C {devices/lab_pin.sym} 3080 1460 0 0 {name=l362 lab=copy5}
C {devices/lab_pin.sym} 3080 1480 0 0 {name=l363 lab=copy6}
C {devices/lab_pin.sym} 3080 1500 0 0 {name=l364 lab=vss}
C {devices/lab_pin.sym} 3080 1520 0 0 {name=l365 lab=vss}
C {mirror_pfet5_w4_l4_r1_1_d1.sym} 3500 1500 0 0 {name=Xcopy1}
C {devices/lab_pin.sym} 3420 1490 0 0 {name=l366 lab=copy1}
C {devices/lab_pin.sym} 3420 1510 0 0 {name=l367 lab=bias1}
C {devices/lab_pin.sym} 3580 1490 0 0 {name=l368 lab=vdd}
C {devices/lab_pin.sym} 3580 1510 0 0 {name=l369 lab=vdd}
C {mirror_pfet5_w4_l4_r1_1_d1.sym} 0 1800 0 0 {name=Xcopy2}
C {devices/lab_pin.sym} -80 1790 0 0 {name=l370 lab=copy2}
C {devices/lab_pin.sym} -80 1810 0 0 {name=l371 lab=bias2}
C {devices/lab_pin.sym} 80 1790 0 0 {name=l372 lab=vdd}
C {devices/lab_pin.sym} 80 1810 0 0 {name=l373 lab=vdd}
C {mirror_pfet5_w4_l4_r1_1_d1.sym} 500 1800 0 0 {name=Xcopy3}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l374 lab=copy3}
C {devices/lab_pin.sym} 420 1810 0 0 {name=l375 lab=bias3}
C {devices/lab_pin.sym} 580 1790 0 0 {name=l376 lab=vdd}
C {devices/lab_pin.sym} 580 1810 0 0 {name=l377 lab=vdd}
C {mirror_pfet5_w4_l4_r1_1_d1.sym} 1000 1800 0 0 {name=Xcopy4}
C {devices/lab_pin.sym} 920 1790 0 0 {name=l378 lab=copy4}
C {devices/lab_pin.sym} 920 1810 0 0 {name=l379 lab=bias4}
C {devices/lab_pin.sym} 1080 1790 0 0 {name=l380 lab=vdd}
C {devices/lab_pin.sym} 1080 1810 0 0 {name=l381 lab=vdd}
C {mirror_pfet5_w4_l4_r1_1_d1.sym} 1500 1800 0 0 {name=Xcopy5}
C {devices/lab_pin.sym} 1420 1790 0 0 {name=l382 lab=copy5}
C {devices/lab_pin.sym} 1420 1810 0 0 {name=l383 lab=bias5}
C {devices/lab_pin.sym} 1580 1790 0 0 {name=l384 lab=vdd}
C {devices/lab_pin.sym} 1580 1810 0 0 {name=l385 lab=vdd}
C {mirror_pfet5_w4_l4_r1_1_d1.sym} 2000 1800 0 0 {name=Xcopy6}
C {devices/lab_pin.sym} 1920 1790 0 0 {name=l386 lab=copy6}
C {devices/lab_pin.sym} 1920 1810 0 0 {name=l387 lab=bias6}
C {devices/lab_pin.sym} 2080 1790 0 0 {name=l388 lab=vdd}
C {devices/lab_pin.sym} 2080 1810 0 0 {name=l389 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 1800 0 0 {name=MPtrim0
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2520 1830 0 0 {name=l390 lab=trimb0}
C {devices/lab_pin.sym} 2480 1800 0 0 {name=l391 lab=trim0}
C {devices/lab_pin.sym} 2520 1770 0 0 {name=l392 lab=vdd}
C {devices/lab_pin.sym} 2520 1800 0 0 {name=l393 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 1800 0 0 {name=MNtrim0
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 3020 1770 0 0 {name=l394 lab=trimb0}
C {devices/lab_pin.sym} 2980 1800 0 0 {name=l395 lab=trim0}
C {devices/lab_pin.sym} 3020 1830 0 0 {name=l396 lab=vss}
C {devices/lab_pin.sym} 3020 1800 0 0 {name=l397 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 1800 0 0 {name=MPtrim1
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 3520 1830 0 0 {name=l398 lab=trimb1}
C {devices/lab_pin.sym} 3480 1800 0 0 {name=l399 lab=trim1}
C {devices/lab_pin.sym} 3520 1770 0 0 {name=l400 lab=vdd}
C {devices/lab_pin.sym} 3520 1800 0 0 {name=l401 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2100 0 0 {name=MNtrim1
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l402 lab=trimb1}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l403 lab=trim1}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l404 lab=vss}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l405 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 2100 0 0 {name=MPtrim2
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 520 2130 0 0 {name=l406 lab=trimb2}
C {devices/lab_pin.sym} 480 2100 0 0 {name=l407 lab=trim2}
C {devices/lab_pin.sym} 520 2070 0 0 {name=l408 lab=vdd}
C {devices/lab_pin.sym} 520 2100 0 0 {name=l409 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 2100 0 0 {name=MNtrim2
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1020 2070 0 0 {name=l410 lab=trimb2}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l411 lab=trim2}
C {devices/lab_pin.sym} 1020 2130 0 0 {name=l412 lab=vss}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l413 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 2100 0 0 {name=MPtrim3
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1520 2130 0 0 {name=l414 lab=trimb3}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l415 lab=trim3}
C {devices/lab_pin.sym} 1520 2070 0 0 {name=l416 lab=vdd}
C {devices/lab_pin.sym} 1520 2100 0 0 {name=l417 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2100 0 0 {name=MNtrim3
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2020 2070 0 0 {name=l418 lab=trimb3}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l419 lab=trim3}
C {devices/lab_pin.sym} 2020 2130 0 0 {name=l420 lab=vss}
C {devices/lab_pin.sym} 2020 2100 0 0 {name=l421 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 2100 0 0 {name=MPtrim4
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2520 2130 0 0 {name=l422 lab=trimb4}
C {devices/lab_pin.sym} 2480 2100 0 0 {name=l423 lab=trim4}
C {devices/lab_pin.sym} 2520 2070 0 0 {name=l424 lab=vdd}
C {devices/lab_pin.sym} 2520 2100 0 0 {name=l425 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 2100 0 0 {name=MNtrim4
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 3020 2070 0 0 {name=l426 lab=trimb4}
C {devices/lab_pin.sym} 2980 2100 0 0 {name=l427 lab=trim4}
C {devices/lab_pin.sym} 3020 2130 0 0 {name=l428 lab=vss}
C {devices/lab_pin.sym} 3020 2100 0 0 {name=l429 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 2100 0 0 {name=MPmode
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 3520 2130 0 0 {name=l430 lab=modeb}
C {devices/lab_pin.sym} 3480 2100 0 0 {name=l431 lab=mode}
C {devices/lab_pin.sym} 3520 2070 0 0 {name=l432 lab=vdd}
C {devices/lab_pin.sym} 3520 2100 0 0 {name=l433 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2400 0 0 {name=MNmode
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l434 lab=modeb}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l435 lab=mode}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l436 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l437 lab=vss}
