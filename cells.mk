# The row cells, by role. A unit test (yabis --list) keeps this in step with the generator.
# Logic cells: extracted, simulated against their Verilog model, characterised with tables.
LOGIC_CELLS    := yb_inv_1 yb_inv_2 yb_inv_4 yb_buf_1 yb_buf_2 yb_buf_4 \
                  yb_nand2_1 yb_nand2_2 yb_nand3_1 yb_nor2_1 yb_nor2_2 yb_nor3_1 yb_and2_1 yb_or2_1 \
                  yb_xor2_1 yb_xnor2_1 yb_aoi21_1 yb_oai21_1 yb_mux2_1 \
                  yb_tiehi yb_tielo
# Sequential cells: extracted, simulated cycle by cycle against their Verilog model,
# characterised by char/seq_characterize.py (clk->Q 7x7, constraints by bisection).
SEQ_CELLS      := yb_dffq_1 yb_dfrrq_1
# Physical cells: a DC test on the extracted netlist; LVS where they hold devices.
PHYSICAL_CELLS := yb_tap yb_fill_1 yb_fill_2 yb_fill_4 yb_fill_8 yb_decap_4 yb_decap_8
ROW_CELLS      := $(LOGIC_CELLS) $(SEQ_CELLS) $(PHYSICAL_CELLS)
# Kit counterparts for reports/kit_comparison.md
KIT_MAP        := yb_inv_1=sg13g2_inv_1,yb_inv_2=sg13g2_inv_2,yb_inv_4=sg13g2_inv_4,yb_buf_1=sg13g2_buf_1,yb_buf_2=sg13g2_buf_2,yb_buf_4=sg13g2_buf_4,yb_nand2_1=sg13g2_nand2_1,yb_nand2_2=sg13g2_nand2_2,yb_nand3_1=sg13g2_nand3_1,yb_nor2_1=sg13g2_nor2_1,yb_nor2_2=sg13g2_nor2_2,yb_nor3_1=sg13g2_nor3_1,yb_and2_1=sg13g2_and2_1,yb_or2_1=sg13g2_or2_1,yb_xor2_1=sg13g2_xor2_1,yb_xnor2_1=sg13g2_xnor2_1,yb_aoi21_1=sg13g2_a21oi_1,yb_oai21_1=sg13g2_o21ai_1,yb_mux2_1=sg13g2_mux2_1,yb_dffq_1=sg13g2_dfrbpq_1,yb_dfrrq_1=sg13g2_dfrbpq_1
# Asymmetric cells: two inputs whose swap LVS must catch
SWAP_PAIRS     := yb_nand2_1=A,B yb_nand2_2=A,B yb_nand3_1=A,C yb_nor2_1=A,B yb_nor2_2=A,B yb_nor3_1=A,C yb_and2_1=A,B yb_or2_1=A,B \
                  yb_xor2_1=A,B yb_aoi21_1=A1,B1 yb_oai21_1=A1,B1 yb_mux2_1=A0,S \
                  yb_dffq_1=D,CLK yb_dfrrq_1=D,RESET_B
