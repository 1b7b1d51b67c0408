#!/usr/bin/env python3
"""Tiny Verilog netlist and OpenSTA script exercising every cell of a Liberty file.

  sta_netlist.py --lib LIB --verilog OUT.v --tcl OUT.tcl

Cells with one output are chained (all inputs of a cell on the previous net); cells without
signal pins (fill, tap) are instantiated unconnected.  The script reads the Liberty file,
links, constrains with a clock and reports checks and power.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import liberty_parse as lp  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--lib', required=True)
    ap.add_argument('--verilog', required=True)
    ap.add_argument('--tcl', required=True)
    a = ap.parse_args()
    lib = lp.parse_file(a.lib)
    v = ['module sta_top (in0, out0);', '  input in0;', '  output out0;']
    body = []
    net = 'in0'
    k = 0
    for cell in lib.sub('cell'):
        pins = cell.sub('pin')
        ins = [p.name for p in pins if p.attrs.get('direction', '').strip('"') == 'input']
        outs = [p.name for p in pins if p.attrs.get('direction', '').strip('"') == 'output']
        if not pins:
            body.append('  %s u%d ();' % (cell.name, k))
        elif len(outs) == 1:
            nxt = 'n%d' % k
            conns = ['.%s(%s)' % (i, net) for i in ins] + ['.%s(%s)' % (outs[0], nxt)]
            body.append('  wire %s;' % nxt)
            body.append('  %s u%d (%s);' % (cell.name, k, ', '.join(conns)))
            net = nxt
        else:
            raise SystemExit('cell %s: %d outputs, not handled yet' % (cell.name, len(outs)))
        k += 1
    body.append('  assign out0 = %s;' % net)
    with open(a.verilog, 'w') as f:
        f.write('\n'.join(v + body + ['endmodule']) + '\n')
    with open(a.tcl, 'w') as f:
        f.write('\n'.join([
            'read_liberty %s' % os.path.abspath(a.lib),
            'read_verilog %s' % os.path.abspath(a.verilog),
            'link_design sta_top',
            'create_clock -name clk -period 10',
            'set_input_delay 0 -clock clk [all_inputs]',
            'set_output_delay 0 -clock clk [all_outputs]',
            'set_input_transition 0.1 [all_inputs]',
            'set_load 0.01 [all_outputs]',
            'report_checks -path_delay max -fields {slew cap input_pins} -digits 4',
            'report_checks -path_delay min -digits 4',
            'report_power',
            'puts "STA_READ_CHECK_DONE"',
        ]) + '\n')


if __name__ == '__main__':
    main()
