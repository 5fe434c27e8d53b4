#!/usr/bin/env python3
"""Write the second pass of a Tian's-method deck, with probe-ready copies of its amplifiers.

For each output net named on the command line, the input net N is the gate of the nMOS whose
drain is that output, leaving out gates on the named outputs themselves. Gate uses of N (and cmim caps from N into another gate net) move to a new
pin gt_k; every other use of N moves to a new pin fb_k, so the bench can put its probe between
fb_k and gt_k. The copy is named NAME_t and keeps the original pins in front.

The second pass takes the run's header (models, corner, seed, cells) from RUN and the netlist
from the bench's own source, because the run copy has lost its comments. The netlist loses its
control section, its first-pass block and its cell includes, and its lines marked '*2 ' are
uncommented.

usage: tian_probe.py RUN SOURCE CELLS OUT NAME:OUTNET[:OUTNET...] ...
"""
import re
import sys


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(';')[0].rstrip()
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:].strip()
        else:
            lines.append(line)
    return lines


def probe_copy(body, name, outputs):
    header = body[0].split()
    pins = header[2:]
    devices = [line.split() for line in body[1:-1]]
    mos = [d for d in devices if len(d) > 5 and re.match(r'sg13_lv_[np]mos', d[5])]
    gate_nets = {d[2] for d in mos}
    drain_nets = {d[1] for d in mos}
    extra = []
    joins = []
    for k, out in enumerate(outputs):
        inputs = {d[2] for d in mos
                  if d[1] == out and d[5].startswith('sg13_lv_nmos') and d[2] not in outputs}
        if len(inputs) != 1:
            sys.exit(f'tian_probe: {name}.{out} has input nets {sorted(inputs)}')
        net = inputs.pop()
        fb, gt = f'fb{k}', f'gt{k}'
        for d in devices:
            if not d or d[0].startswith('*'):
                continue
            if d in mos:
                d[1:5] = [gt if (i == 1 and n == net) else (fb if n == net else n)
                          for i, n in enumerate(d[1:5])]
            elif len(d) > 3 and d[3] == 'cap_cmim' and net in d[1:3]:
                other = d[2] if d[1] == net else d[1]
                to_gate = other in gate_nets and other not in drain_nets
                d[1:3] = [(gt if to_gate else fb) if n == net else n for n in d[1:3]]
            else:
                d[1:] = [fb if n == net else n for n in d[1:]]
        if net in pins:
            joins.append(f'vjoin{k} {net} {fb} 0')
        extra += [fb, gt]
    text = [' '.join(['.subckt', name + '_t'] + pins + extra)]
    text += [' '.join(d) for d in devices if d] + joins + ['.ends']
    return '\n'.join(text)


def main():
    run, source, cells, out = sys.argv[1:5]
    lines = logical_lines(open(cells).read())
    copies = []
    for spec in sys.argv[5:]:
        name, *nets = spec.split(':')
        start = next(i for i, l in enumerate(lines)
                     if l.lower().split()[:2] == ['.subckt', name])
        end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith('.ends'))
        copies.append(probe_copy(lines[start:end + 1], name, nets))
    netlist = []
    for line in open(run).read().splitlines():
        netlist.append(line)
        if line.lower().startswith('.include') and 'cells.spice' in line:
            break
    skip = False
    for line in open(source).read().splitlines()[1:]:
        if line.lower().startswith('.control'):
            break
        if line.lower().startswith(('.include', '.param vdd')):
            continue
        if line.startswith('* first pass'):
            skip = True
        if not skip:
            netlist.append(line[3:] if line.startswith('*2 ') else line)
        if line.startswith('* end of first pass'):
            skip = False
    open(out, 'w').write('\n'.join(netlist + copies + ['.end']) + '\n')


if __name__ == '__main__':
    main()
