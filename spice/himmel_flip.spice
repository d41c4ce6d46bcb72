* ------------------------------------------------------------------------------------------
* himmel_flip.spice  top cell of the bias-flip rectifier
* ------------------------------------------------------------------------------------------
.include pwrstage.spice
.include pkdet.spice
.include vmth.spice
.include zcd.spice

.subckt himmel_flip PT_P PT_N LX_P LX_N VS VDD VSS IBIAS CLK CLK_REQ RST_N
+ EW_0 EW_1 EW_2 FW_0 FW_1 FW_2 FW_3 DCDC_EN

* power stage: eight switches, five level-shifting drivers, V_H and V_DDA selectors, decap
xpwr PT_P PT_N LX_P LX_N VS vh vdda VDD VSS sp sn a bp bn ib_sel por_n pwrstage

* bias: IBIAS (100 nA) mirrored to six sinks of 10 nA (the last one biases the V_DDA selector)
* sensing chain
xbias IBIAS ib_pk ib_vm ib_pn ib_zc ib_ht ib_sel VDD VSS bias
xdiv vh vdiv VSS vdiv
xpk vh peak trk keep vdda VDD VSS ib_pk pkdet
xvm vdiv xfer dcdc_en VDD VSS ib_vm vmth
xpn PT_P PT_N pn VDD VSS ib_pn pncmp
xzc LX_P LX_N zenp zenn zcp zcn VDD VSS ib_zc zcd

* the technique: half-time generator
xht syn ch1 ch2 ref2 clr half VDD VSS ib_ht htgen

* phase sequencer (sg13g2 standard cells), reset by POR_N while VDD is not good
xseq CLK RST_N por_n EW_0 EW_1 EW_2 FW_0 FW_1 FW_2 FW_3 peak xfer pn zcp zcn half
+ CLK_REQ sp sn a bp bn zenp zenn trk syn ch1 ch2 ref2 clr DCDC_EN keep VDD VSS seq

* wire load estimates: sequencer to power-stage drivers and analog blocks, ~150 um of Metal2
* at ~0.1 fF/um each, plus the input pins' own routing
cw_sp sp VSS 20f
cw_sn sn VSS 20f
cw_a a VSS 20f
cw_bp bp VSS 20f
cw_bn bn VSS 20f
cw_por por_n VSS 20f
cw_vh vh VSS 30f
cw_vdiv vdiv VSS 15f
cw_half half VSS 15f
cw_peak peak VSS 15f
cw_xfer xfer VSS 15f
cw_keep keep VSS 20f
.ends himmel_flip
