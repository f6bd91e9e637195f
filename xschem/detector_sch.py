#!/usr/bin/env python3
import sys

P = dict(
    bias_unit_l=8, res_seg_l=177, res_segs=15,
    hyst_l=20, hyst_segs=2, rep_l=20, rep_segs=3, cmp_l=1,
    fast_w=33.6, fast_nf=4, fast_l=2, fast_cas_w=2.1, hyst_fast_w=10.08, hyst_fast_nf=3, rep_fast_l=5,
)


ADAS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
        'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
        'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

PINS = {
    'n': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'p': {'S': (20, -30), 'D': (20, 30), 'G': (-20, 0), 'B': (20, 0)},
    'r': {'P': (0, -30), 'M': (0, 30), 'B': (-20, 0)},
    'c': {'c0': (0, -30), 'c1': (0, 30)},
    'w': {'p': (0, -30), 'm': (0, 30)},
}
SYM = {
    'nfet_01v8': ('sky130_fd_pr/nfet_01v8.sym', 'n'),
    'pfet_01v8': ('sky130_fd_pr/pfet_01v8.sym', 'p'),
    'nfet_g5v0d10v5': ('sky130_fd_pr/nfet_g5v0d10v5.sym', 'n'),
    'pfet_g5v0d10v5': ('sky130_fd_pr/pfet_g5v0d10v5.sym', 'p'),
    'res_high_po': ('sky130_fd_pr/res_high_po.sym', 'r'),
    'cap_mim_m3_1': ('sky130_fd_pr/cap_mim_m3_1.sym', 'c'),
    'capa': ('capa.sym', 'w'),
}

PORTS = [('VDDH', 'io'), ('VSS', 'io'), ('VDD', 'io'), ('PD', 'in'), ('CLAMP', 'out'), ('RAIL_OK', 'out')]


def mos(kind, name, w, l, d, g, s, b, why='', nf=1):
    return dict(type=kind, name=name, W=w, L=l, nf=nf, pins=dict(D=d, G=g, S=s, B=b), why=why)


def nh(name, w, l, d, g, s, why='', nf=1, b='VSS'):
    return mos('nfet_g5v0d10v5', name, w, l, d, g, s, b, why, nf)


def ph(name, w, l, d, g, s, why='', nf=1, b='VDDH'):
    return mos('pfet_g5v0d10v5', name, w, l, d, g, s, b, why, nf)


def nt(name, w, l, d, g, s, why='', nf=1):
    return mos('nfet_01v8', name, w, l, d, g, s, 'VSS', why, nf)


def pt(name, w, l, d, g, s, why='', nf=1):
    return mos('pfet_01v8', name, w, l, d, g, s, 'VDD', why, nf)


def wire(name, net, value='3f'):
    return dict(type='capa', name=name, value=value, pins=dict(p=net, m='VSS'), why='wire estimate')


def groups():
    u = P['bias_unit_l']
    g = []

    # BIAS
    bias = [
        nh('M1', 4, 2, 'NB', 'NB', 'VSS', 'PTAT pair unit, weak inversion'),
        nh('M2', 32, 2, 'PC', 'NB', 'NR0', 'PTAT pair, 8 units', nf=8),
        ph('M3', 0.42, u, 'PB', 'PB', 'VDDH', 'mirror diode, gm/ID 9.5, 16x Lmin'),
        ph('M10', 0.42, u, 'PC', 'PC', 'PB', 'cascode bias diode, sets the mirror outputs at the VDS of M3'),
        ph('M4', 0.42, u, 'NA', 'PB', 'VDDH', 'mirror, as M3'),
        ph('M19', 0.42, u, 'NB', 'PC', 'NA', 'cascode, as M10'),
    ]
    segs = P['res_segs']
    for i in range(segs):
        top = f'NR{i}'
        bot = 'VSS' if i == segs - 1 else f'NR{i + 1}'
        bias.append(dict(type='res_high_po', name=f'R{i + 1}', W=0.35, L=P['res_seg_l'],
                         pins=dict(P=top, M=bot, B='VSS'),
                         why='PTAT resistor segment' if i == 0 else 'segment, as R1'))
    bias += [wire('C1', 'NB'), wire('C2', 'PB')]
    g.append(('BIAS', bias))

    # START-UP
    g.append(('START-UP', [
        ph('M5', 0.42, 1, 'NB', 'START', 'VDDH', 'start-up injector, off once START is high'),
        ph('M6', 0.42, u, 'START', 'PB', 'VDDH', 'charges START from the bias'),
        dict(type='cap_mim_m3_1', name='C3', W=5, L=5, pins=dict(c0='START', c1='VSS'),
             why='holds START low while VDDH ramps'),
    ]))

    # SENSE LOAD
    load = [
        ph('M7', 0.42, u, 'NL', 'PB', 'VDDH', 'slow load, 1 unit'),
        ph('M26', 0.42, u, 'SENSE', 'PC', 'NL', 'cascode, as M10'),
    ]
    n = P['hyst_segs']
    for i in range(n):
        top = 'VDDH' if i == 0 else f'NH0{i}'
        bot = 'NH1' if i == n - 1 else f'NH0{i + 1}'
        load.append(ph(f'M8{"abcdefgh"[i]}', 0.42, P['hyst_l'], bot, 'PB', top,
                       'hysteresis leg segment, long for a fraction of a unit' if i == 0 else 'segment, as M8a'))
    load += [
        ph('M9', 0.42, 0.5, 'SENSE', 'GOOD', 'NH1', 'switch, on while the rail is bad'),
        wire('C4', 'SENSE'),
    ]
    g.append(('SENSE LOAD', load))

    # REPLICA
    rep = []
    n = P['rep_segs']
    for i in range(n):
        top = 'SENSE' if i == 0 else f'NS{i}'
        bot = 'NT1' if i == n - 1 else f'NS{i + 1}'
        rep.append(nh(f'M{20 + i}', 0.42, P['rep_l'], top, 'VDD', bot,
                      'slow replica cascode, one of three segments' if i == 0 else 'segment, as M20'))
    rep.append(nt('M30', 0.42, 0.15, 'NT1', 'VDD', 'VSS', 'slow replica thin device'))
    g.append(('REPLICA', rep))

    # FAST PATH
    g.append(('FAST PATH', [
        nh('M70', 4, 2, 'PBF', 'NB', 'VSS', 'one unit from NB, a copy of M1, so the fast mirrors stay off PB'),
        ph('M71', 0.42, P['fast_l'], 'PBF', 'PBF', 'VDDH', 'fast path diode, short so that PBF is light and settles fast'),
        ph('M15', 2, 0.5, 'NW', 'PDH', 'VDDH', 'fast path supply, off in power-down'),
        ph('M11', P['fast_w'], P['fast_l'], 'NK', 'PBF', 'NW',
           '80 widths of M71, about 16 times its current at tt since its wide fingers sit at a lower threshold',
           nf=P['fast_nf']),
        ph('M27', P['fast_cas_w'], 0.5, 'FAST', 'PC', 'NK', 'cascode, W/L of M10 scaled, short to keep FAST light'),
        ph('M12', P['hyst_fast_w'], P['fast_l'], 'NH2', 'PBF', 'NW', 'hysteresis leg, 30% of M11', nf=P['hyst_fast_nf']),
        ph('M13', 0.42, 0.5, 'FAST', 'FAST_GOOD', 'NH2', 'switch, on while the rail is bad'),
        nh('M31', 0.42, P['rep_fast_l'], 'FAST', 'VDD', 'NT2', 'fast replica cascode, length sets the trip'),
        nt('M32', 0.42, 0.15, 'NT2', 'VDD', 'NT3', 'fast replica thin device'),
        nh('M33', 1, 0.5, 'NT3', 'PDHB', 'VSS', 'fast replica enable'),
        nh('M34', 0.42, 0.5, 'FAST', 'PDH', 'VSS', 'holds FAST low in power-down'),
        ph('M35', 0.42, u, 'NF', 'PB', 'VDDH', 'starves the pull-up, as M40'),
        ph('M36', 0.42, 0.5, 'FAST_GOOD', 'FAST', 'NF', 'inverter pull-up, minimum size, its current set by M35'),
        nh('M37', 0.42, P['cmp_l'], 'FAST_GOOD', 'FAST', 'VSS', 'no threshold lift, so FAST swings less than SENSE'),
        wire('C11', 'FAST'), wire('C12', 'FAST_GOOD'), wire('C13', 'PBF'),
    ]))

    # DECISION
    g.append(('DECISION', [
        ph('M40', 0.42, u, 'NG', 'PB', 'VDDH', 'starves the pull-up, so GOOD needs the bias'),
        ph('M41', 0.42, 0.5, 'GOOD', 'SENSE', 'NG', 'inverter pull-up, minimum size, its current set by M40'),
        nh('M42', 0.42, P['cmp_l'], 'GOOD', 'SENSE', 'NC', 'unstarved, fast toward bad'),
        ph('M43', 0.42, 0.5, 'BAD', 'GOOD', 'VDDH', 'unstarved pull-up, holds BAD without bias'),
        ph('M49', 0.42, 0.5, 'BAD', 'FAST_GOOD', 'VDDH', 'fast path into the OR'),
        nh('M44', 0.42, 0.5, 'BAD', 'GOOD', 'NN', 'NAND input, minimum size, the current is set by M45'),
        nh('M39', 0.42, 0.5, 'NN', 'FAST_GOOD', 'ND', 'NAND input, as M44'),
        nh('M45', 4, 2, 'ND', 'NB', 'VSS', 'starved pull-down, needs the bias'),
        wire('C5', 'GOOD'), wire('C6', 'BAD'),
        nh('M48', 0.42, 1, 'NC', 'NC', 'VSS', 'diode, lifts the SENSE threshold above the VDS at which the replica saturates'),
    ]))

    # VDDH SENSE
    g.append(('VDDH SENSE', [
        ph('M80', 0.42, 0.5, 'NV0', 'PDH', 'VDDH', 'switch, off in power-down so the stack draws nothing'),
        nh('M81', 0.42, 2, 'NV0', 'NV0', 'NV1', 'stack diode, two with the reader set the VDDH trip'),
        nh('M82', 0.42, 2, 'NV1', 'NV1', 'HS', 'as M81'),
        nh('M84', 12, 2, 'HS', 'NB', 'VSS', 'sink, three units', nf=3),
        nh('M85', 8, 2, 'NH4', 'NB', 'VSS', 'hysteresis leg, two units', nf=2),
        nh('M86', 0.42, 0.5, 'HS', 'HSB', 'NH4', 'switch, on while VDDH is low'),
        nh('M87', 0.42, 1, 'HSB', 'HS', 'VSS', 'reader, its threshold adds to the stack'),
        ph('M88', 6.72, u, 'HSB', 'PB', 'VDDH', 'reader load, sixteen units so HSB rises within a microsecond of a VDDH dip'),
        wire('C14', 'HS'), wire('C15', 'HSB'),
    ]))

    # RAIL_OK
    g.append(('RAIL_OK', [
        ph('M90', 0.84, 0.5, 'NG1', 'CLAMP', 'VDDH', 'NOR of CLAMP and HSB, series pull-ups'),
        ph('M91', 0.84, 0.5, 'GOODH', 'HSB', 'NG1', 'as M90'),
        nh('M92', 0.42, 0.5, 'GOODH', 'CLAMP', 'VSS', 'NOR pull-down'),
        nh('M93', 0.42, 0.5, 'GOODH', 'HSB', 'VSS', 'as M92'),
        ph('M94', 0.42, 0.5, 'GOODHB', 'GOODH', 'VDDH', 'inverter for the active pull-down'),
        nh('M95', 0.42, 0.5, 'GOODHB', 'GOODH', 'VSS', 'as M94'),
        nh('M46', 1, 0.5, 'VDD', 'GOODH', 'RAIL_OK', 'follower, RAIL_OK rises only on GOODH'),
        nh('M47', 0.42, 0.5, 'RAIL_OK', 'GOODHB', 'VSS', 'active pull-down while VDDH is up'),
        nt('M96a', 0.42, 8, 'RAIL_OK', 'VDD', 'ND1', 'default pull-down from a thin threshold, on as VDD ramps; four in series for about 2 uA'),
        nt('M96b', 0.42, 8, 'ND1', 'VDD', 'ND2', 'as M96a'),
        nt('M96c', 0.42, 8, 'ND2', 'VDD', 'ND3', 'as M96a'),
        nt('M96d', 0.42, 8, 'ND3', 'VDD', 'VSS', 'as M96a'),
        wire('C16', 'GOODH'),
    ]))

    # PD LATCH
    g.append(('PD LATCH', [
        pt('M50', 0.84, 0.15, 'PDB', 'PD', 'VDD', 'PD inverter'),
        nt('M51', 0.42, 0.15, 'PDB', 'PD', 'VSS', 'minimum size, M50 at twice its width for the PMOS mobility'),
        ph('M52', 0.42, 2.5, 'PDHB', 'PDH', 'VDDH', 'unstarved latch pull-up, long for 3:1'),
        ph('M53', 0.42, 2.5, 'PDH', 'PDHB', 'VDDH', 'as M52'),
        nh('M54', 2, 0.5, 'PDHB', 'VDD', 'NL1', 'cascode gated from VDD'),
        nt('M55', 2, 0.15, 'NL1', 'PD', 'VSS', 'pull-down, 3:1 at ss, -40 C, 1.62 V, 5.5 V'),
        nh('M56', 2, 0.5, 'PDH', 'VDD', 'NL2', 'cascode gated from VDD'),
        nt('M57', 2, 0.15, 'NL2', 'PDB', 'VSS', 'pull-down, as M55'),
        wire('C7', 'PDH'), wire('C8', 'PDHB'),
    ]))

    # CLAMP OR
    g.append(('CLAMP OR', [
        ph('M60', 1, 0.5, 'NO', 'PDH', 'VDDH', 'NOR series pull-ups, wider than M62, M63 since they stack'),
        ph('M61', 1, 0.5, 'CLAMPB', 'BAD', 'NO', 'as M60'),
        nh('M62', 0.42, 0.5, 'CLAMPB', 'PDH', 'VSS', 'NOR pull-down, minimum size, either input alone pulls CLAMPB low'),
        nh('M63', 0.42, 0.5, 'CLAMPB', 'BAD', 'VSS', 'as M62'),
        ph('M64', 2, 0.5, 'CLAMP', 'CLAMPB', 'VDDH', 'drives the clamp gate'),
        nh('M65', 1, 0.5, 'CLAMP', 'CLAMPB', 'VSS', 'CLAMP release, half of M64 since releasing is not timed'),
        wire('C9', 'CLAMPB'), wire('C10', 'CLAMP'),
    ]))
    return g


def write(out):
    lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
             'T {Generated by xschem/detector_sch.py. Edit the script and regenerate.} -600 -520 0 0 0.3 0.3 {}']
    y = -400
    for i, (port, kind) in enumerate(PORTS):
        sym = {'in': 'ipin.sym', 'out': 'opin.sym', 'io': 'iopin.sym'}[kind]
        lines.append(f'C {{{sym}}} -600 {y} 0 0 {{name=p{i} lab={port}}}')
        y += 30
    label = 0
    for row, (title, devices) in enumerate(groups()):
        y0 = row * 300
        lines.append(f'T {{{title}}} -40 {y0 - 110} 0 0 0.4 0.4 {{}}')
        for i, dev in enumerate(devices):
            symbol, pintype = SYM[dev['type']]
            x = i * 200
            if pintype in 'np':
                attrs = (f'name={dev["name"]} W={dev["W"]} L={dev["L"]} nf={dev["nf"]} mult=1 '
                         f'{ADAS} model={dev["type"]} spiceprefix=X')
            elif pintype == 'r':
                attrs = f'name={dev["name"]} W={dev["W"]} L={dev["L"]} model=res_high_po spiceprefix=X mult=1'
            elif pintype == 'c':
                attrs = f'name={dev["name"]} model=cap_mim_m3_1 W={dev["W"]} L={dev["L"]} MF=1 spiceprefix=X'
            else:
                attrs = f'name={dev["name"]} m=1 value={dev["value"]}'
            lines.append(f'C {{{symbol}}} {x} {y0} 0 0 {{{attrs}}}')
            for pin, net in dev['pins'].items():
                dx, dy = PINS[pintype][pin]
                flip = '0 1' if dx >= 0 else '0 0'
                lines.append(f'C {{lab_pin.sym}} {x + dx} {y0 + dy} {flip} {{name=l{label} lab={net}}}')
                label += 1
            if dev.get('why'):
                lines.append(f'T {{{dev["why"]}}} {x - 30} {y0 + 45} 0 0 0.15 0.15 {{}}')
    open(out, 'w').write('\n'.join(lines) + '\n')


if __name__ == '__main__':
    for arg in sys.argv[2:]:
        key, value = arg.split('=')
        P[key] = float(value) if "." in value else int(value)
    write(sys.argv[1])
