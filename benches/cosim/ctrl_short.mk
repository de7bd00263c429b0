# Short tracking timing of ditmo_ctrl for the transistor loop's tracking run: a skip request every
# second clk_lg cycle and a fine-code window of two skip pairs, no dead zone in the pairs'
# difference (two pairs). d_cosim cannot pass parameters, so they are compiled in. Read by
# benches/cosim/Makefile (target ctrl-short).
CTRL_SHORT := -Pditmo_ctrl.SKIP_N=2 -Pditmo_ctrl.TRK_WIN=2 -Pditmo_ctrl.TRK_TH_D=0
