# YABIS rows start and end with yb_tap as an end cap (our cells' PMOS sits closer than NW.c
# to their own edges, so a row must not end on a logic cell), plus a tap every 20 um.
tapcell -distance 20 -tapcell_master yb_tap -endcap_master yb_tap
