import math

import pya

# device sizes: w and l in um, ng fingers
SIZES = {
    'M0': (312, 1, 10),
    'M1': (6000, 0.8, 120), 'M2': (6000, 0.8, 120),
    'M3A': (132, 14, 4), 'M4A': (132, 14, 4),
    'M3B': (33, 14, 1), 'M4B': (33, 14, 1),
    'M5': (40, 1, 4), 'M6': (40, 1, 4),
    'M7': (50, 1, 4), 'M8': (50, 1, 4),
    'M9': (100, 8, 4), 'M10': (100, 8, 4),
    'M11': (16, 0.6, 8), 'M12': (16, 0.6, 8),
    'M13': (550, 1, 22), 'M14': (550, 1, 22),
    'MC1': (2, 0.6, 1), 'MC2': (2, 0.6, 1), 'MC3': (2, 0.6, 1), 'MC4': (2, 0.6, 1),
    'ME0A': (100, 1, 4), 'ME0B': (100, 1, 4),
    'ME1': (200, 1, 8), 'ME2': (200, 1, 8),
    'ME3': (80.4, 14, 2), 'ME4': (80.4, 14, 2),
    'MEC': (2, 0.6, 1),
    'CC1': (86, 86), 'CC2': (86, 86),
    'CS1': (30, 30), 'CS2': (30, 30),
    'RZ1': (2, 13.5), 'RZ2': (2, 13.5),
    'RS1': (1, 70), 'RS2': (1, 70),
    'RD': (1, 7),
}

output = globals().get('output', 'build/gds/gopeli_core.gds')

ly = pya.Layout()
ly.technology_name = 'sg13g2'
ly.dbu = 0.001
top = ly.create_cell('gopeli_core')

LAYERS = {
    'poly': (5, 0), 'm1': (8, 0), 'm2': (10, 0), 'm3': (30, 0), 'm4': (50, 0),
    'm5': (67, 0), 'tm1': (126, 0), 'nwell': (31, 0), 'tgo': (44, 0),
}
TEXT = {'m3': (30, 25), 'm4': (50, 25)}
METAL = {'m1': 'Metal1', 'm2': 'Metal2', 'm3': 'Metal3', 'm4': 'Metal4', 'm5': 'Metal5', 'tm1': 'TopMetal1'}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(ly.layer(*LAYERS[layer])).insert(box)


def pcell(name, x, y, rotation=0, **params):
    cell = ly.create_cell(name, 'SG13_dev', params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))
    return cell


def via(x, y, bottom, upper, columns=1, rows=1):
    pcell('via_stack', snap(x), snap(y), b_layer=METAL[bottom], t_layer=METAL[upper],
          vn_columns=columns, vn_rows=rows)
    # the stack leaves its inner metals below the minimum area
    names = list(METAL)
    for layer in names[names.index(bottom) + 1:names.index(upper)]:
        rect(layer, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def label(layer, text, x, y):
    top.shapes(ly.layer(*TEXT[layer])).insert(pya.DText(text, snap(x), snap(y)))


def um(value):
    return f'{value:g}u'


# one pcell with its own gate bar, source bus and drain bus
class Unit:
    pass


def width(l, ng):
    return ng * (l + 0.38) + 0.3


def mos(kind, w, l, ng, x, y, flip=False, dummy=False, bar=0.6, pad=0.45, reach=0.3, bus=0.8):
    pcell(f'{kind}HV', x, y, w=um(w), l=um(l), ng=str(ng))
    wf = w / ng
    pitch = l + 0.38
    u = Unit()
    u.x0, u.x1, u.y0, u.y1 = x, x + width(l, ng), y, y + wf
    out = 1 if flip else -1
    s_edge, d_edge = (u.y1, u.y0) if flip else (u.y0, u.y1)
    u.bar = sorted((s_edge + out * 0.18, s_edge + out * (0.18 + bar)))
    u.s = sorted((s_edge + out * (0.18 + bar + reach), s_edge + out * (0.18 + bar + reach + bus)))
    u.d = sorted((d_edge - out * 0.3, d_edge - out * 1.1))
    u.pads = [x - pad, u.x1 + pad]
    u.gy = sum(u.bar) / 2
    u.sy = sum(u.s) / 2
    u.dy = sum(u.d) / 2
    u.xc = (u.x0 + u.x1) / 2

    rect('poly', u.pads[0] - 0.25, u.bar[0], u.pads[1] + 0.25, u.bar[1])
    for px in u.pads:
        pcell('via_stack', snap(px), snap(u.gy), b_layer='GatPoly', t_layer='Metal1', vn_columns=1, vn_rows=1)
        rect('m1', px - 0.2, u.bar[0], px + 0.2, u.bar[1])

    for k in range(ng + 1):
        sx = x + 0.07 + k * pitch
        if k % 2 == 0 or dummy:
            rect('m1', sx, s_edge, sx + 0.16, u.s[1] if flip else u.s[0])
        else:
            rect('m1', sx, d_edge, sx + 0.16, u.d[0] if flip else u.d[1])

    if dummy:
        rect('m1', u.pads[0] - 0.2, u.s[0], u.pads[1] + 0.2, u.s[1])
        for px in u.pads:
            rect('m1', px - 0.2, min(u.bar[0], u.s[0]), px + 0.2, max(u.bar[1], u.s[1]))
    else:
        rect('m1', u.x0 + 0.07, u.s[0], u.x1 - 0.07, u.s[1])
        rect('m1', u.x0 + 0.07, u.d[0], u.x1 - 0.07, u.d[1])
    return u


def tap(kind, x1, y1, x2, y2, trim=0.0):
    # trim keeps the diffusion of butting taps apart, whose contacts would merge into bars
    if (x2 - x1) > (y2 - y1):
        pcell(kind, x2 - trim, y1, 90, w=um(y2 - y1), l=um(x2 - x1 - 2 * trim))
    else:
        pcell(kind, x1, y1 + trim, w=um(x2 - x1), l=um(y2 - y1 - 2 * trim))
    rect('m1', x1, y1, x2, y2)


def ring(kind, x1, y1, x2, y2, size=1.0):
    tap(kind, x1, y1, x2, y1 + size)
    tap(kind, x1, y2 - size, x2, y2)
    tap(kind, x1, y1 + size, x1 + size, y2 - size, 0.4)
    tap(kind, x2 - size, y1 + size, x2, y2 - size, 0.4)


# channels of metal3 tracks, one net a track, two nets where they keep to their own half
TRACK = 1.0
POWER = {'VOP': 0.8, 'VON': 0.8, 'TAIL': 0.8}
tracks = {}
spans = {}


def channel(name, y, nets):
    for i, entry in enumerate(nets):
        for net in (entry if isinstance(entry, tuple) else (entry,)):
            tracks[(name, net)] = y + i * TRACK
    return y + len(nets) * TRACK


def extend(name, net, x):
    low, high = spans.get((name, net), (x, x))
    spans[(name, net)] = (min(low, x), max(high, x))


pending = []


def stub(name, net, x, y):
    pending.append((name, net, x, y))
    extend(name, net, x)


def draw_stub(name, net, x, y):
    ty = tracks[(name, net)]
    via(x, y, 'm1', 'm2')
    rect('m2', x - 0.15, y, x + 0.15, ty)
    via(x, ty, 'm2', 'm3')


def trunk(net, x, names):
    w = 1.2 if net in POWER else 0.6
    ys = [tracks[(name, net)] for name in names]
    for name in names:
        via(x, tracks[(name, net)], 'm3', 'm4', 2 if net in POWER else 1)
        extend(name, net, x)
    rect('m4', x - w / 2, min(ys) - 0.3, x + w / 2, max(ys) + 0.3)


def spread(u, pitch=3.0):
    # output and tail currents leave their drains through several stubs
    n = max(1, int((u.x1 - u.x0) // pitch))
    return [u.x0 + (i + 0.5) * (u.x1 - u.x0) / n for i in range(n)]


def mirror(left, right):
    # the right half runs the same wiring on the mirrored nets
    return [(-1, left), (1, right)]


GAP = 2.0


def size(name, split=1):
    w, l, ng = SIZES[name]
    return w / split, l, ng // split


def finger(name):
    w, l, ng = SIZES[name]
    return w / ng, l, 1


def place(specs, gap=GAP, x=None):
    total = sum(width(s[1], s[2]) for s in specs) + gap * (len(specs) - 1)
    x = -total / 2 if x is None else x
    positions = []
    for s in specs:
        positions.append(x)
        x += width(s[1], s[2]) + gap
    return positions


# folding sinks, source bus in the bottom substrate ring
AVSS_RING = 2.0
y_r1 = 3.0
sink_a, sink_b, sink_d = size('M3A', 2), size('M3B'), finger('M3A')
r1_specs = [sink_d, sink_a, sink_a, sink_b, sink_b, sink_a, sink_a, sink_d]
r1_nets = [None, ('F1', 'VCMC'), ('F2', 'VCMC'), ('F1', 'VBN'), ('F2', 'VBN'), ('F2', 'VCMC'), ('F1', 'VCMC'), None]
r1 = [mos('nmos', *s, x, y_r1, dummy=n is None) for s, x, n in zip(r1_specs, place(r1_specs), r1_nets)]
nmos_half = r1[-1].x1 + 2.15
y_bar = r1[0].d[1] + 0.5

c1 = ['VBN', 'VCMC', 'F1', 'F2', 'PD', 'X1', 'X2', ('VOP', 'VON'), 'VBNC', 'DR']
y_c1_top = channel('c1', y_bar + 1.7, c1)
for u, n in zip(r1, r1_nets):
    if n:
        stub('c1', n[0], u.xc, u.dy)
        for px in u.pads:
            stub('c1', n[1], px, u.gy)

# second nmos row, flipped: sources in the substrate ring above, drains down to c1
r2_top = y_c1_top + 0.5 + 41.3
ring_top = r2_top + 1.0
cascode, cascode_d = size('M5', 2), finger('M5')
group_specs = [cascode_d, cascode, cascode, cascode, cascode, cascode_d]
group_nets = [None, ('X1', 'F1'), ('X2', 'F2'), ('X2', 'F2'), ('X1', 'F1'), None]
group = [mos('nmos', *s, x, r2_top - s[0] / s[2], flip=True, dummy=n is None)
         for s, x, n in zip(group_specs, place(group_specs), group_nets)]
for u, n in zip(group, group_nets):
    if n:
        stub('c1', n[0], u.xc, u.dy)
        for px in u.pads:
            stub('c1', 'VBNC', px, u.gy)

# cmfb pmos pair, each half in a well of its own source
error, error_d = size('ME1'), finger('ME1')
well_units = [error_d, error, error_d]
well_width = sum(width(s[1], s[2]) for s in well_units) + 2 * GAP
well_x1 = group[0].x0 - 0.65 - 1.0 - 0.62
well_x0 = well_x1 - 2 * 0.62 - 2 * 2.65 - well_width
ring_bottom = r2_top - error[0] / error[2] - 1.1 - 1.38
well_cores = []
for sign, (source, drain, gate) in mirror(('CTA', 'VCMC', 'VCMS'), ('CTB', 'DR', 'VOCM')):
    x = well_x0 + 0.62 + 2.65 if sign < 0 else -well_x1 + 0.62 + 2.65
    units = [mos('pmos', *s, xu, r2_top - s[0] / s[2], flip=True, dummy=s is not error)
             for s, xu in zip(well_units, place(well_units, x=x))]
    core = units[1]
    stub('c1', drain, core.xc, core.dy)
    for px in core.pads:
        stub('sense', gate, px, core.gy)
    x0, x1 = (well_x0, well_x1) if sign < 0 else (-well_x1, -well_x0)
    ring('ntap1', x0 + 0.62, ring_bottom, x1 - 0.62, ring_top + 1.0)
    rect('nwell', x0, ring_bottom - 0.62, x1, ring_top + 1.62)
    well_cores.append((core, source))

# diode ME3/ME4 with a substrate strip on each side, clamps and output devices outward
diode = size('ME3')
diode_x1 = well_x0 - 1.0 - 2.25
clamp, driver = size('MC1'), size('M11')
left = [('ME3', diode, diode_x1 - width(diode[1], diode[2]))]
left.append(('MEC', clamp, left[-1][2] - 3.5 - width(clamp[1], clamp[2])))
left.append(('MC1', clamp, left[-1][2] - GAP - width(clamp[1], clamp[2])))
left.append(('M11', driver, left[-1][2] - GAP - width(driver[1], driver[2])))
rz_x = left[-1][2] - GAP - 2.4

r2_nets = {
    'ME3': (('VCMC', 'VCMC'), ('DR', 'DR')),
    'MEC': (('VCMC', 'PD'), None),
    'MC1': (('X1', 'PD'), ('X2', 'PD')),
    'M11': (('VOP', 'X1'), ('VON', 'X2')),
}
for name, s, x in left:
    for sign, nets in mirror(*r2_nets[name]):
        if nets is None:
            continue
        xu = x if sign < 0 else -x - width(s[1], s[2])
        u = mos('nmos', *s, xu, r2_top - s[0] / s[2], flip=True)
        for x_stub in spread(u) if name == 'M11' else [u.xc]:
            stub('c1', nets[0], x_stub, u.dy)
        for px in u.pads:
            stub('c1', nets[1], px, u.gy)
        if name == 'ME3':
            for strip in (u.x0 - 2.25, u.x1 + 1.25):
                tap('ptap1', strip, y_bar + 1.0, strip + 1.0, ring_top, 0.4)

nmos_half = max(nmos_half, -rz_x + 2.5)
tap('ptap1', -nmos_half, 0, nmos_half, AVSS_RING)
tap('ptap1', -nmos_half + 1.0, y_bar, nmos_half - 1.0, y_bar + 1.0, 0.4)
tap('ptap1', -nmos_half, AVSS_RING, -nmos_half + 1.0, ring_top, 0.4)
tap('ptap1', nmos_half - 1.0, AVSS_RING, nmos_half, ring_top, 0.4)
holes = [(well_x0 - 1.0, well_x1 + 1.0), (group[1].x0 - 0.9, group[-2].x1 + 0.9), (-well_x1 - 1.0, -well_x0 + 1.0)]
edges = [-nmos_half] + [x for hole in holes for x in hole] + [nmos_half]
for x0, x1 in zip(edges[0::2], edges[1::2]):
    tap('ptap1', x0, ring_top, x1, ring_top + 1.0)

# metal2 over the outer ring pieces takes the output stage current down to the rail
for sign in (-1, 1):
    x_side = sign * (nmos_half - 0.5)
    x_piece = -sign * (well_x0 - 1.0)
    rect('m2', x_side - 0.5, -1.5, x_side + 0.5, ring_top + 1.0)
    rect('m2', x_side, ring_top, x_piece, ring_top + 1.0)
    for i in range(int(ring_top // 4.0)):
        via(x_side, AVSS_RING + 1.0 + 4.0 * i, 'm1', 'm2', 1, 2)
    for i in range(int(abs(x_piece - x_side) // 4.0)):
        via(x_side - sign * (2.0 + 4.0 * i), ring_top + 0.5, 'm1', 'm2', 2, 1)

# nulling resistors at the outer ends of the second row
rz_w, rz_l = SIZES['RZ1']
y_rz = y_c1_top + 1.0
z_pads = []
for sign, out in mirror('VOP', 'VON'):
    x = rz_x if sign < 0 else -rz_x - rz_w
    pcell('rppd', x, y_rz, w=um(rz_w), l=um(rz_l), b='0', ps='0.18u')
    stub('c1', out, x + rz_w / 2, y_rz - 0.28)
    z_pads.append((x + rz_w / 2, y_rz + rz_l + 0.28))

# sense resistors with the sense node on the axis, the tail resistor above them
rs_w, rs_l = SIZES['RS1']
rd_w, rd_l = SIZES['RD']
y_rs = ring_top + 1.0 + 0.62 + 0.8
pcell('rhigh', -1.2, y_rs, 90, w=um(rs_w), l=um(rs_l), b='0', ps='0.18u')
pcell('rhigh', 1.2, y_rs + rs_w, 270, w=um(rs_w), l=um(rs_l), b='0', ps='0.18u')
rect('m1', -1.05, y_rs + 0.2, 1.05, y_rs + rs_w - 0.2)
y_rd = y_rs + rs_w + 1.0
pcell('rppd', rd_l / 2, y_rd, 90, w=um(rd_w), l=um(rd_l), b='0', ps='0.18u')

channel('c2', ring_top + 1.7, ['F1', 'F2'])
c2_top = channel('sense', y_rd + rd_w + 0.9, [('CTA', 'CTB'), 'VCMS', 'VOCM', ('VSP', 'VSN')])
stub('sense', 'VCMS', 0, y_rs + rs_w / 2)
for sign, (sense, tail) in mirror(('VSP', 'CTA'), ('VSN', 'CTB')):
    stub('sense', sense, sign * (1.2 + rs_l + 0.28), y_rs + rs_w / 2)
    stub('sense', tail, sign * (rd_l / 2 + 0.28), y_rd + rd_w / 2)
for u, n in zip(group, group_nets):
    if n:
        stub('c2', n[1], u.x0 + 0.35 if u.xc < 0 else u.x1 - 0.35, u.sy)
for core, source in well_cores:
    stub('sense', source, core.xc, core.sy)

# input pair: rows ABBA over BAAB, tail bus between them, own well and ring on TAIL
PAIR_GAP = 3.0
pair, pair_d = size('M1', 4), finger('M1')
pair_specs = [pair_d, pair, pair, pair, pair, pair_d]
pair_x = place(pair_specs, PAIR_GAP)
y_pair = c2_top - 1.0 + 1.6
rows = [
    (y_pair, True, 1.05, [None, ('F2', 'VIN'), ('F1', 'VIP'), ('F1', 'VIP'), ('F2', 'VIN'), None]),
    (y_pair + pair[0] / pair[2] + 5.16, False, 0.45, [None, ('F1', 'VIP'), ('F2', 'VIN'), ('F2', 'VIN'), ('F1', 'VIP'), None]),
]
tail_bus = (y_pair + pair[0] / pair[2] + 1.48, y_pair + pair[0] / pair[2] + 3.68)
channel('mid', tail_bus[0] + 0.6, ['VIP', 'VIN'])
pair_half = pair_x[-1] + width(pair_d[1], 1) + 1.25 + 0.75 + 1.0
pair_bottom = y_pair - 2.32
pair_top = rows[1][0] + pair[0] / pair[2] + 1.1 + 0.3 - 0.08 + 1.0
c3 = ['F1', 'F2', 'TAIL', ('VOP', 'VON'), 'T1', 'T2', 'X1', 'X2', ('CTA', 'CTB')]
c3_top = channel('c3', pair_top + 0.5, c3)
for y, flip, pad, nets in rows:
    for s, x, n in zip(pair_specs, pair_x, nets):
        u = mos('pmos', *s, x, y, flip=flip, dummy=n is None, bar=1.0, pad=pad, bus=2.2)
        if n:
            stub('c2' if flip else 'c3', n[0], u.xc, u.dy)
            for px in u.pads:
                stub('mid', n[1], px, u.gy)
ring('ntap1', -pair_half, pair_bottom, pair_half, pair_top)
for y, flip, pad, nets in rows:
    for x in pair_x[1:]:
        tap('ntap1', x - PAIR_GAP + 1.0, y + 0.6, x - 1.0, y + pair[0] / pair[2] - 0.6)
rect('m1', -pair_half + 0.08, tail_bus[0], pair_half - 0.08, tail_bus[1])
rect('nwell', -pair_half - 0.62, pair_bottom - 0.62, pair_half + 0.62, pair_top + 0.62)

for x in (-70, -40, -30, -10, 0, 10, 30, 40, 70):
    stub('c3', 'TAIL', x, pair_top - 0.5)

# pmos row in the supply well, flipped: drains down to c3, gates and sources up
tail = size('M0', 2)
r3_specs = [size('M13'), tail, size('ME0A'), size('MC3'), size('M9', 2), size('M10', 2), size('M7', 2), size('M8', 2)]
r3_nets = [('VOP', 'VBP', None), ('TAIL', 'VBP', None), ('CTA', 'VBP', None), ('T1', 'PDB', None),
           ('T1', 'VBPS', None), ('T2', 'VBPS', None), ('X1', 'VBPC', 'T1'), ('X2', 'VBPC', 'T2')]
swap = {'VOP': 'VON', 'CTA': 'CTB', 'T1': 'T2', 'T2': 'T1', 'X1': 'X2', 'X2': 'X1'}
r3_specs = r3_specs + r3_specs[::-1]
r3_nets = r3_nets + [tuple(swap.get(n, n) for n in nets) for nets in r3_nets[::-1]]
r3_top = c3_top - 1.0 + 0.5 + 1.1 + max(s[0] / s[2] for s in r3_specs)
c4 = ['T1', 'T2', 'PDB', 'VBPC', 'VBPS', 'VBP']
channel('c4', r3_top + 2.4, c4)
avdd_ring = r3_top + 8.0
r3_x = place(r3_specs)
for s, x, (drain, gate, source) in zip(r3_specs, r3_x, r3_nets):
    reach = 0.3 if source else avdd_ring + 0.08 - r3_top - 0.78
    u = mos('pmos', *s, x, r3_top - s[0] / s[2], flip=True, reach=reach)
    for x_stub in spread(u):
        stub('c3', drain, x_stub, u.dy)
    for px in u.pads:
        stub('c4', gate, px, u.gy)
    if source:
        stub('c4', source, u.xc, u.sy)
r3_half = -r3_x[0] + 0.65 + 0.5 + 1.0
r3_bottom = r3_top - max(s[0] / s[2] for s in r3_specs) - 1.1 - 1.38
ring('ntap1', -r3_half, r3_bottom, r3_half, avdd_ring + 1.0)
y_strip = r3_top - SIZES['M13'][0] / SIZES['M13'][2] - 1.1 - 0.38
deep = [x for s, x in zip(r3_specs, r3_x) if s[0] / s[2] > SIZES['M13'][0] / SIZES['M13'][2]]
edges = [-r3_half + 1.0] + [e for x in deep for e in (x - 1.0, x + width(tail[1], tail[2]) + 1.0)] + [r3_half - 1.0]
for x0, x1 in zip(edges[0::2], edges[1::2]):
    tap('ntap1', x0, y_strip - 1.0, x1, y_strip, 0.4)
rect('nwell', -r3_half - 0.62, r3_bottom - 0.62, r3_half + 0.62, avdd_ring + 1.62)

# supply rails over the outer rings
half = r3_half + 0.62
for y1, y2, ring_y, net in ((-1.5, AVSS_RING, AVSS_RING / 2, 'AVSS'), (avdd_ring, avdd_ring + 3.0, avdd_ring + 0.5, 'AVDD')):
    rect('m2', -half, y1, half, y2)
    rect('m3', -half, y1, half, y2)
    for i in range(-12, 13):
        via(i * 8.0, ring_y, 'm1', 'm3', 4, 2 if net == 'AVDD' else 3)
    label('m3', net, 0, (y1 + y2) / 2)

# miller capacitors over the nmos rows, sense capacitors over the pair
cc_w, cc_l = SIZES['CC1']
cs_w, cs_l = SIZES['CS1']
y_cs = tail_bus[1] + 6.0
for sign, (out, first, tail_net, fold, sense, source) in mirror(
        ('VOP', 'X1', 'CTA', 'F1', 'VSP', 'T1'), ('VON', 'X2', 'CTB', 'F2', 'VSN', 'T2')):
    x_trunk = sign * (half - 2.0)
    trunk(out, x_trunk, ['c1', 'c3'])
    label('m4', out, x_trunk, tracks[('c3', out)] - 20)
    trunk(first, x_trunk - sign * 1.5, ['c1', 'c3'])
    trunk(fold, x_trunk - sign * 3.0, ['c1', 'c2', 'c3'])
    trunk(tail_net, x_trunk - sign * 4.5, ['sense', 'c3'])
    trunk(source, x_trunk - sign * 6.0, ['c3', 'c4'])

    # the kit allows 5625 um2 of MIM a device, so the capacitor is stacked from parallel units
    x_cc = 0.9 if sign > 0 else -0.9 - cc_w
    units = math.ceil(cc_w * cc_l / 5625)
    unit_l = cc_l / units
    for i in range(units):
        pcell('cmim', x_cc, 0.6 + i * (unit_l + 1.8), w=um(cc_w), l=um(unit_l))
    plate = (x_cc - 0.6, x_cc + cc_w + 0.6)
    rect('m5', plate[0], 0, plate[1], units * (unit_l + 1.8))
    rect('tm1', x_cc + cc_w / 2 - 2.0, 0.6 + unit_l / 2, x_cc + cc_w / 2 + 2.0, 0.6 + (units - 0.5) * unit_l + (units - 1) * 1.8)
    edge = plate[0] if sign < 0 else plate[1]
    x_first = x_trunk - sign * 1.5
    y_tab = tracks[('c1', first)] + 10.0
    rect('m5', edge, y_tab - 1.0, x_first + sign * 0.5, y_tab + 1.0)
    via(x_first, y_tab, 'm4', 'm5', 2, 2)

    x_zero, y_zero = z_pads[0] if sign < 0 else z_pads[1]
    x_pad = edge + sign * 1.5
    via(x_zero, y_zero, 'm1', 'm4')
    rect('m4', x_zero, y_zero - 0.3, x_pad, y_zero + 0.3)
    via(x_pad, y_zero, 'm4', 'm5')
    via(x_pad, y_zero, 'm5', 'tm1')
    rect('tm1', x_pad, y_zero - 1.0, edge - sign * 2.0, y_zero + 1.0)

    x_cs = 11.0 if sign > 0 else -11.0 - cs_w
    pcell('cmim', x_cs, y_cs, w=um(cs_w), l=um(cs_l))
    inner = x_cs + 0.5 if sign > 0 else x_cs + cs_w - 0.5
    rect('m5', inner - 0.8, y_cs - 3.0, inner + 0.8, y_cs)
    via(inner, y_cs - 2.0, 'm4', 'm5', 2, 2)
    rect('m4', inner - 0.3, tracks[('sense', 'VCMS')], inner + 0.3, y_cs - 1.5)
    via(inner, tracks[('sense', 'VCMS')], 'm3', 'm4')
    extend('sense', 'VCMS', inner)
    x_sense = x_cs - 3.5 if sign < 0 else x_cs + cs_w + 3.5
    y_sense = y_cs + cs_l / 2
    rect('tm1', x_sense, y_sense - 1.0, x_cs + cs_w / 2, y_sense + 1.0)
    via(x_sense, y_sense, 'm5', 'tm1')
    via(x_sense, y_sense, 'm4', 'm5')
    rect('m4', x_sense - 0.3, tracks[('sense', sense)], x_sense + 0.3, y_sense)
    via(x_sense, tracks[('sense', sense)], 'm3', 'm4')
    extend('sense', sense, x_sense)

# stubs and tracks
for args in pending:
    draw_stub(*args)
for (name, net), y in tracks.items():
    if (name, net) in spans:
        x1, x2 = spans[(name, net)]
        w = POWER.get(net, 0.4)
        rect('m3', x1 - 0.3, y - w / 2, x2 + 0.3, y + w / 2)

# port labels
for name, net, x in (('mid', 'VIP', -80), ('mid', 'VIN', 80), ('sense', 'VSP', -60), ('sense', 'VSN', 60),
                     ('sense', 'VOCM', 20), ('c4', 'VBP', 0), ('c4', 'VBPS', 0), ('c4', 'VBPC', 0),
                     ('c4', 'PDB', 0), ('c1', 'VBN', 0), ('c1', 'VBNC', 0), ('c1', 'PD', 0)):
    x1, x2 = spans[(name, net)]
    label('m3', net, min(max(x, x1), x2), tracks[(name, net)])

rect('tgo', -half - 0.5, -2.0, half + 0.5, avdd_ring + 3.5)

top.write(output)
