# The row cells, by role. A unit test (yabis --list) keeps this in step with the generator.
LOGIC_CELLS    := yb_inv_1 yb_nand2_1
PHYSICAL_CELLS := yb_tap yb_fill_1
ROW_CELLS      := $(LOGIC_CELLS) $(PHYSICAL_CELLS)
# Kit counterparts for reports/kit_comparison.md
KIT_MAP        := yb_inv_1=sg13g2_inv_1,yb_nand2_1=sg13g2_nand2_1
# Asymmetric cells: two inputs whose swap LVS must catch
SWAP_PAIRS     := yb_nand2_1=A,B
