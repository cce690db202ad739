* TOP CELL
* OUTP and OUTN are the tank nodes. The counter is logic outside this netlist and reads the ring taps.
.subckt tbpf inp inn outp outn ref ibias en code0 code1 code2 code3 code4 code5 code6 test vtest
+ tapp0 tapp1 tapp2 tapp3 tapp4 tapn0 tapn1 tapn2 tapn3 tapn4 vdd vss
xbias ibias en vr vrt vbp ibn vdd vss tbpf_bias
xtank inp inn outp outn cm vss tbpf_tank
xcmfb cm vr ibn run outp outn ctl ctl vdd vss tbpf_cmfb
xcore outp outn vr vb vbs vbp en ref test xor0 xor1 xor2 xor3 xor4 xorb0 xorb1 xorb2 xorb3 xorb4
+ pd run tapp0 tapp1 tapp2 tapp3 tapp4 tapn0 tapn1 tapn2 tapn3 tapn4 vdd vss tbpf_core
xloop pd en vb vbs vdd vss tbpf_loop
xgm xor0 xor1 xor2 xor3 xor4 xorb0 xorb1 xorb2 xorb3 xorb4 code0 code1 code2 code3 code4 code5 code6
+ run test ibias ibn outp outn vdd vss tbpf_gm
xtestsw vtest vrt test outp outn vdd vss tbpf_testsw
.ends
