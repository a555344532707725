* skaref: duty-cycled 1.170 V bandgap reference
.subckt skaref vbat vdd18 vss clk en trim4 trim3 trim2 trim1 trim0 vref ready
XSEQ clk en on conn smp byp ready vdd18 vss skaref_seq
XBIAS vbat vss bias_h on_h top nbias pbias start pg skaref_bias
XCORE vbat vss on_h pg tail va vb vcore top t4_h t4_l t3_h t3_l t2_h t2_l t1_h t1_l t0_h t0_l skaref_core
XEA vbat vss va vb tail pbias pg on_l start skaref_ea
XSH vcore vref nbias en on conn smp byp trim4 trim3 trim2 trim1 trim0
+ en_h bias_h on_h on_l t4_h t4_l t3_h t3_l t2_h t2_l t1_h t1_l t0_h t0_l vbat vdd18 vss skaref_sh
.ends skaref
