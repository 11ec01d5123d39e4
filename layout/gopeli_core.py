import json
import math

import pya

# device sizes: w and l in um, ng fingers
SIZES = {
    'M0': (312, 1, 10),
    'M1': (6000, 0.8, 120), 'M2': (6000, 0.8, 120),
    'M3A': (198, 14, 6), 'M4A': (198, 14, 6),
    'M3B': (60, 14, 2), 'M4B': (60, 14, 2),
    'M5': (120, 1, 12), 'M6': (120, 1, 12),
    'M7': (50, 1, 4), 'M8': (50, 1, 4),
    'M9': (100, 8, 4), 'M10': (100, 8, 4),
    'M11': (40, 0.6, 20), 'M12': (40, 0.6, 20),
    'M13': (550, 1, 22), 'M14': (550, 1, 22),
    'MC1': (2, 0.6, 1), 'MC2': (2, 0.6, 1), 'MC3': (2, 0.6, 1), 'MC4': (2, 0.6, 1),
    'MC5': (2, 0.6, 1), 'MC6': (2, 0.6, 1), 'MC7': (2, 0.6, 1),
    'ME0A': (100, 1, 4), 'ME0B': (100, 1, 4),
    'ME1': (200, 1, 8), 'ME2': (200, 1, 8),
    'ME3': (122.4, 14, 4), 'ME4': (122.4, 14, 4),
    'ME5': (210, 1, 14), 'ME6': (210, 1, 14),
    'MEC': (2, 0.6, 1), 'MED': (2, 0.6, 1), 'MEA': (2, 0.6, 1), 'MEB': (2, 0.6, 1),
    'CC1': (86, 86), 'CC2': (86, 86),
    'CS1': (30, 30), 'CS2': (30, 30),
    'RZ1': (2, 10), 'RZ2': (2, 10),
    'RS1': (1, 70), 'RS2': (1, 70),
    'RD': (1, 18),
}

# current of each device of the left half (mA, the right one carries the same) at rest and at its peak,
# which its routes are sized for: at rest from the operating point at tt (doc/operating_points.rst), the
# output stage's peak that of a full-scale swing into the load; the input pair and the NMOS cascodes
# carry the sinks' whole current while the first stage slews
CURRENT = {
    'M11': (1.12, 1.5), 'M13': (1.12, 1.5), 'M0': (0.634, 0.64),
    'M3A': (0.328, 0.34), 'M3B': (0.088, 0.09), 'M1': (0.317, 0.42), 'M5': (0.099, 0.42),
    'ME0A': (0.203, 0.21), 'ME1': (0.203, 0.21), 'ME3': (0.203, 0.21), 'ME5': (0.203, 0.21),
}
MILLER = 0.3  # mA through Cc and Rz while the first stage slews (+100/-255 uA)
SUPPLY = (3.45, 3.6)  # mA in each supply rail

# the kit's current density at 105 C (SG13G2 process specification, current density section)
J_METAL1 = 1.0  # mA per um of Metal1
J_METAL = 2.0  # mA per um of Metal2 to Metal5 wider than 0.3 um
I_NARROW = 0.6  # mA in all on Metal2 to Metal5 of 0.3 um and below
I_CUT = 0.4  # mA per cut of Via1 to Via4
MARGIN = 2.0  # every route is drawn for twice its peak current
CUT_PITCH = 0.41  # of the cuts in an array of the kit's via stack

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


def up(value, step=0.01):
    return math.ceil(value / step - 1e-6) * step


def cuts(current):
    return max(1, math.ceil(MARGIN * current / I_CUT - 1e-6))


def wire(current, least=0.3):
    need = MARGIN * current
    return least if need <= I_NARROW else max(least, up(need / J_METAL, 0.05))


def grid(n, room_x, room_y):
    # columns and rows of an array of n cuts whose metal fits room_x by room_y
    cols_max = max(1, int((room_x + 0.12) / CUT_PITCH + 1e-6))
    rows_max = max(1, int((room_y + 0.2) / CUT_PITCH + 1e-6))
    for rows in range(1, rows_max + 1):
        cols = math.ceil(n / rows)
        # the kit's stack spreads the columns of an array of four by four or more
        if cols <= cols_max and (rows < 4 or cols < 4):
            return cols, rows
    raise ValueError(f'{n} cuts do not fit {room_x:g} x {room_y:g} um')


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
        half_x = max(0.3, (CUT_PITCH * columns - 0.12) / 2)
        half_y = max(0.3, (CUT_PITCH * rows - 0.2) / 2)
        rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)


def label(layer, text, x, y):
    top.shapes(ly.layer(*TEXT[layer])).insert(pya.DText(text, snap(x), snap(y)))


def um(value):
    return f'{value:g}u'


# routes above 0.2 mA, written beside the GDS for layout/routes.py, which measures them on the GDS:
# each part is a centre line on metal or a window of via cuts, with the share of the route's current
# that passes it
ROUTES = []


def route(name, current, about):
    entry = {'name': name, 'rest_ma': current[0], 'peak_ma': current[1], 'about': about, 'parts': []}
    ROUTES.append(entry)
    return entry


def along(entry, layers, x1, y1, x2, y2, share=1.0):
    if abs(x1 - x2) + abs(y1 - y2) < 0.01:
        return
    entry['parts'].append({'kind': 'wire', 'layers': [METAL[n] for n in layers.split('+')],
                           'line': [snap(x1), snap(y1), snap(x2), snap(y2)], 'share': share})


def through(entry, layer, x, y, half_x, half_y, share=1.0):
    entry['parts'].append({'kind': 'cuts', 'layer': layer,
                           'box': [snap(x - half_x), snap(y - half_y), snap(x + half_x), snap(y + half_y)],
                           'share': share})


# one pcell with its own gate bar, source bus and drain bus
class Unit:
    pass


def width(l, ng):
    return ng * (l + 0.38) + 0.3


def stripe(current, ng, pitch):
    # Metal1 over each source and drain of a device, wide enough for its share of the current; the
    # inner stripes take 2/ng of it, and the stripes keep 0.22 um apart (M1.e)
    share = current * min(1.0, 2.0 / ng)
    return min(max(0.16, up(MARGIN * share / J_METAL1, 0.02)), round(pitch - 0.24, 2))


def mos(kind, w, l, ng, x, y, flip=False, dummy=False, bar=0.6, pad=0.45, reach=0.3, bus=0.8, current=0.0):
    # the kit's PCells draw a broken device, and go on, for a finger off the 10 nm grid
    if abs(w / ng * 100 - round(w / ng * 100)) > 1e-6 or abs(l * 100 - round(l * 100)) > 1e-6:
        raise ValueError(f'{kind} {w}/{l} um with {ng} fingers: a finger off the 10 nm grid')
    pcell(f'{kind}HV', x, y, w=um(w), l=um(l), ng=str(ng))
    wf = w / ng
    pitch = l + 0.38
    u = Unit()
    u.x0, u.x1, u.y0, u.y1 = x, x + width(l, ng), y, y + wf
    u.ng, u.pitch = ng, pitch
    u.ws = stripe(current, ng, pitch) if current and not dummy else 0.16
    pad = max(pad, snap(0.28 + u.ws / 2))
    out = 1 if flip else -1
    s_edge, d_edge = (u.y1, u.y0) if flip else (u.y0, u.y1)
    u.s_edge, u.d_edge = s_edge, d_edge
    u.bar = sorted((s_edge + out * 0.18, s_edge + out * (0.18 + bar)))
    u.s = sorted((s_edge + out * (0.18 + bar + reach), s_edge + out * (0.18 + bar + reach + bus)))
    u.d = sorted((d_edge - out * 0.3, d_edge - out * 1.1))
    u.pads = [x - pad, u.x1 + pad]
    u.gy = sum(u.bar) / 2
    u.sy = sum(u.s) / 2
    u.dy = sum(u.d) / 2
    u.xc = (u.x0 + u.x1) / 2
    u.column = lambda k: x + 0.15 + k * pitch

    rect('poly', u.pads[0] - 0.25, u.bar[0], u.pads[1] + 0.25, u.bar[1])
    for px in u.pads:
        pcell('via_stack', snap(px), snap(u.gy), b_layer='GatPoly', t_layer='Metal1', vn_columns=1, vn_rows=1)
        rect('m1', px - 0.2, u.bar[0], px + 0.2, u.bar[1])

    for k in range(ng + 1):
        sx = u.column(k)
        if k % 2 == 0 or dummy:
            rect('m1', sx - u.ws / 2, d_edge if u.ws > 0.16 else s_edge, sx + u.ws / 2, u.s[1] if flip else u.s[0])
        else:
            rect('m1', sx - u.ws / 2, s_edge if u.ws > 0.16 else d_edge, sx + u.ws / 2, u.d[0] if flip else u.d[1])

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


def peak(name):
    return CURRENT.get(name, (0.0, 0.0))[1]


# channels of metal3 tracks, one net a track, two nets where they keep to their own half; a track is
# wide enough for the peak current that runs along it, and 0.6 um from its neighbours
TRACK_GAP = 0.6
WIDE = {'VOP': wire(peak('M11')), 'VON': wire(peak('M11')), 'TAIL': 0.8,
        'F1': wire(peak('M1'), 0.4), 'F2': wire(peak('M1'), 0.4)}
tracks = {}
track_width = {}
spans = {}


def channel(name, y, nets):
    below = None
    for entry in nets:
        group_nets = entry if isinstance(entry, tuple) else (entry,)
        w = max(WIDE.get(net, 0.4) for net in group_nets)
        y = y if below is None else below + TRACK_GAP + w / 2
        for net in group_nets:
            tracks[(name, net)] = y
            track_width[(name, net)] = w
        below = y + w / 2
    return below + 0.8


def extend(name, net, x):
    low, high = spans.get((name, net), (x, x))
    spans[(name, net)] = (min(low, x), max(high, x))


pending = []
risers = []  # metal2 pieces that run across channels: x1, x2, y1, y2, net


def stub(name, net, x, y, current=0.0, slide=None, group=None):
    # a Metal2 stub from a device's bus or gate pad to its track; a stub with a slide may move along
    # its bus, and of the stubs of one group (a gate's two pads) those that meet another net are left out
    pending.append((name, net, x, y, current, slide, group))


def gates(name, net, u):
    for px in u.pads:
        stub(name, net, px, u.gy, group=id(u))


def piece(name, net, x, y, current):
    w = max(wire(current), CUT_PITCH * (cuts(current) if current else 1) - 0.12)
    ty = tracks[(name, net)]
    return (x - w / 2, x + w / 2, min(y, ty) - 0.1, max(y, ty) + 0.1, net, ty)


def meet(a, b):
    near = a[0] < b[1] + 0.25 and b[0] < a[1] + 0.25 and a[2] < b[3] + 0.25 and b[2] < a[3] + 0.25
    # stubs of one net on one track either coincide or keep their vias apart
    same = a[4] == b[4] and (a[5] != b[5] or abs(a[0] - b[0]) < 0.01)
    return near and not same


def settle():
    # fixed stubs first, then those that slide, then the optional gate pads
    placed = list(risers)
    drawn = []
    kept = {}
    order = sorted(pending, key=lambda p: (p[5] is not None) + 2 * (p[6] is not None))
    for name, net, x, y, current, slide, group in order:
        choices = [x]
        if slide:
            steps = int((slide[1] - slide[0]) / 0.25)
            choices += sorted((slide[0] + i * 0.25 for i in range(steps + 1)), key=lambda c: abs(c - x))
        for cx in choices:
            p = piece(name, net, cx, y, current)
            if not any(meet(p, q) for q in placed):
                break
        else:
            if group is not None:
                kept.setdefault(group, 0)
                continue
            raise RuntimeError(f'the {net} stub at ({x:.2f}, {y:.2f}) meets another net')
        if group is not None:
            kept[group] = kept.get(group, 0) + 1
        placed.append(p)
        drawn.append((name, net, cx, y, current))
        extend(name, net, cx)
    dropped = [p for p in pending if p[6] is not None and (p[0], p[1], p[2], p[3], p[4]) not in drawn]
    if not all(kept.values()):
        raise RuntimeError('a gate has neither of its pad stubs')
    if 'verbose' in globals():
        print('gate pads left out:', [(p[1], round(p[2], 2)) for p in dropped])
    return drawn


def draw_stub(name, net, x, y, current):
    ty = tracks[(name, net)]
    n = cuts(current) if current else 1
    w = wire(current)
    columns, rows = grid(n, CUT_PITCH * n, 0.6)
    via(x, y, 'm1', 'm2', columns, rows)
    rect('m2', x - w / 2, y, x + w / 2, ty)
    columns, rows = grid(n, CUT_PITCH * n, track_width[(name, net)])
    via(x, ty, 'm2', 'm3', columns, rows)


def strap(name, net, u, current):
    # Metal2 as wide as the device from its drain bus to its track, a Via1 row along the whole bus
    # and Via2 rows over the whole track, for the output devices' current
    ty = tracks[(name, net)]
    # 0.6 um from the gate's stubs (M2.f)
    x1, x2 = max(u.x0 + 0.1, u.pads[0] + 0.75), min(u.x1 - 0.1, u.pads[1] - 0.75)
    rect('m2', x1, u.dy, x2, ty)
    columns = int((x2 - x1 + 0.12) / CUT_PITCH)
    via(u.xc, u.dy, 'm1', 'm2', columns, 2)
    via(u.xc, ty, 'm2', 'm3', columns, min(3, max(1, int((track_width[(name, net)] + 0.2) / CUT_PITCH))))
    extend(name, net, x1)
    extend(name, net, x2)
    risers.append((x1, x2, min(u.dy, ty), max(u.dy, ty), net, ty))
    assert columns * 2 >= cuts(current) and columns >= cuts(current)


TRUNK_GAP = 0.6
trunk_x = {}


def trunk(net, x, names, current, w, double=False):
    # a trunk that is doubled in Metal5 fills each crossing with cuts, for its resistance
    n = cuts(current) if current else 1
    ys = [tracks[(name, net)] for name in names]
    for name in names:
        tw = track_width[(name, net)]
        if double:
            columns = max(1, int((w + 0.12) / CUT_PITCH + 1e-6))
            rows = min(3 if columns >= 4 else 99, max(1, int((tw + 0.2) / CUT_PITCH + 1e-6)))
            via(x, tracks[(name, net)], 'm3', 'm5', columns, rows)
        else:
            columns, rows = grid(n, w, tw)
            via(x, tracks[(name, net)], 'm3', 'm4', columns, rows)
        extend(name, net, x)
    for layer in ('m4', 'm5') if double else ('m4',):
        rect(layer, x - w / 2, min(ys) - 0.3, x + w / 2, max(ys) + 0.3)
    trunk_x[net] = x


def spread(u, pitch=3.0):
    # tail currents leave their drains through several stubs
    n = max(1, int((u.x1 - u.x0) // pitch))
    return [u.x0 + (i + 0.5) * (u.x1 - u.x0) / n for i in range(n)]


def mirror(left, right):
    # the right half runs the same wiring on the mirrored nets
    return [(-1, left), (1, right)]


GAP = 2.0
CLAMP_GAP = 1.7


def size(name, split=1):
    w, l, ng = SIZES[name]
    if ng % split:
        raise ValueError(f'{name} has {ng} fingers, which do not split in {split}')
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


# folding sinks and the CMFB diodes in two rows, the upper row flipped and with the nets of the
# lower one mirrored, so that every device has one half in each row and its centroid on the axis
AVSS_RING = 2.0
y_r1 = 3.0
sink_a, sink_b, sink_e, sink_d = size('M3A', 2), size('M3B', 2), size('ME3', 2), finger('M3A')
r1_specs = [sink_d, sink_e, sink_a, sink_b, sink_b, sink_a, sink_e, sink_d]
r1_nets = [None, ('DA', 'VCMC'), ('F1', 'VCMC'), ('F1', 'VBN'), ('F2', 'VBN'), ('F2', 'VCMC'), ('DB', 'DR'), None]
r1_current = [0, peak('ME3') / 2, peak('M3A') / 2, peak('M3B') / 2, peak('M3B') / 2, peak('M3A') / 2,
              peak('ME3') / 2, 0]
# sinks deeper than 34 um get a substrate strip between each two, as their middle lies over 17 um from
# the rings above and below (LU.b)
r1_deep = max(s[0] / s[2] for s in r1_specs) > 34.0
r1_x = place(r1_specs, 4.0 if r1_deep else GAP)
r1 = [mos('nmos', *s, x, y_r1, dummy=n is None, current=i)
      for s, x, n, i in zip(r1_specs, r1_x, r1_nets, r1_current)]
nmos_half = r1[-1].x1 + 2.15
y_bar_low = r1[0].d[1] + 0.5

# the drains of both rows meet in the c0 channel between them
c0 = ['VBN', 'VCMC', 'F1', 'F2', 'DA', 'DB', 'DR']
y_c0_top = channel('c0', y_bar_low + 1.7, c0)
depth = max(s[0] / s[2] for s in r1_specs)
# a substrate strip under the upper row, whose middle lies over 20 um from its top strip (LU.b)
y_bar_mid = y_c0_top + 0.3
r1b_top = y_bar_mid + 1.0 + 0.5 + 1.1 + depth
r1b = [mos('nmos', *s, x, r1b_top - s[0] / s[2], flip=True, dummy=n is None, current=i)
       for s, x, n, i in zip(r1_specs, r1_x, r1_nets[::-1], r1_current)]
y_bar = r1b_top + 1.0
if r1_deep:
    for u in r1[:-1]:
        tap('ptap1', u.x1 + 1.5, AVSS_RING, u.x1 + 2.5, y_bar_low, 0.4)
        tap('ptap1', u.x1 + 1.5, y_bar_mid + 1.0, u.x1 + 2.5, y_bar, 0.4)
# the upper row's gates rise to c1, as their stubs would meet those of the lower row in the gaps
for row, nets, gate_channel in ((r1, r1_nets, 'c0'), (r1b, r1_nets[::-1], 'c1')):
    for u, n, i in zip(row, nets, r1_current):
        if n:
            stub('c0', n[0], u.xc, u.dy, i, slide=(u.x0 + 0.5, u.x1 - 0.5))
            gates(gate_channel, n[1], u)

c1 = ['VBN', 'VCMC', 'F1', 'F2', 'PD', 'TAIL', 'X1', 'X2', 'VBNC', 'DR', 'DA', 'DB', ('VOP', 'VON')]
y_c1_top = channel('c1', y_bar + 1.7, c1)


def jumper(net, x, current=0.0):
    # Metal4 over the upper sink row from a c0 track to the c1 track of the same net
    n = cuts(current) if current else 1
    w = max(0.6, wire(current), CUT_PITCH * n - 0.12)
    for name in ('c0', 'c1'):
        columns, rows = grid(n, w, track_width[(name, net)])
        via(x, tracks[(name, net)], 'm3', 'm4', columns, rows)
        extend(name, net, x)
    rect('m4', x - w / 2, tracks[('c0', net)] - 0.3, x + w / 2, tracks[('c1', net)] + 0.3)


JUMPERS = {'VBN': (0.0, 0.0), 'VCMC': (-2.0, 0.0), 'DR': (2.0, 0.0),
           'DA': (-4.0, peak('ME5')), 'DB': (4.0, peak('ME5'))}
for net, (x, current) in JUMPERS.items():
    jumper(net, x, current)

# third nmos row, flipped and hanging from the substrate ring above, with the CMFB cascodes ME5/ME6
# standing under the NMOS cascodes on the axis
y_r2 = y_c1_top + 0.5
cascode_e = size('ME5')
error, error_d = size('ME1'), finger('ME1')
r2_height = max(1.88 + cascode_e[0] / cascode_e[2] + 4.3 + SIZES['M5'][0] / SIZES['M5'][2],
                error[0] / error[2] + 3.1)
r2_top = y_r2 + r2_height
ring_top = r2_top + 1.0
cascode, cascode_d = size('M5', 2), finger('M5')
group_specs = [cascode_d, cascode, cascode, cascode, cascode, cascode_d]
group_nets = [None, ('X1', 'F1'), ('X2', 'F2'), ('X2', 'F2'), ('X1', 'F1'), None]
group = [mos('nmos', *s, x, r2_top - s[0] / s[2], flip=True, dummy=n is None, current=peak('M5') / 2 if n else 0)
         for s, x, n in zip(group_specs, place(group_specs), group_nets)]
# a substrate strip under the cascodes, whose middle lies far from the ring (LU.b)
tap('ptap1', group[0].x0, group[0].d[0] - 1.6, group[-1].x1, group[0].d[0] - 0.6, 0.4)
for u, n in zip(group, group_nets):
    if n:
        stub('c1', n[0], u.xc, u.dy, peak('M5') / 2, slide=(u.x0 + 0.5, u.x1 - 0.5))
        gates('c1', 'VBNC', u)

# cmfb pmos pair, each half in a well of its own source
well_units = [error_d, error, error_d]
well_width = sum(width(s[1], s[2]) for s in well_units) + 2 * GAP
well_x1 = group[0].x0 - 0.65 - 1.0 - 0.62
well_x0 = well_x1 - 2 * 0.62 - 2 * 2.65 - well_width
ring_bottom = r2_top - error[0] / error[2] - 1.1 - 1.38
well_cores = []
cmfb_cascodes = []
for sign, (source, drain, gate) in mirror(('CTA', 'VCMC', 'VCMS'), ('CTB', 'DR', 'VOCM')):
    x = well_x0 + 0.62 + 2.65 if sign < 0 else -well_x1 + 0.62 + 2.65
    units = [mos('pmos', *s, xu, r2_top - s[0] / s[2], flip=True, dummy=s is not error,
                 current=peak('ME1') if s is error else 0)
             for s, xu in zip(well_units, place(well_units, x=x))]
    core = units[1]
    stub('c1', drain, core.xc, core.dy, peak('ME1'))
    gates('sense', gate, core)
    x0, x1 = (well_x0, well_x1) if sign < 0 else (-well_x1, -well_x0)
    ring('ntap1', x0 + 0.62, ring_bottom, x1 - 0.62, ring_top + 1.0)
    rect('nwell', x0, ring_bottom - 0.62, x1, ring_top + 1.62)
    well_cores.append((core, source))

    # the CMFB cascode under the NMOS cascodes, with a substrate strip on each side (LU.b) and one
    # strip on the axis for both
    w_e = width(cascode_e[1], cascode_e[2])
    e = mos('nmos', *cascode_e, -1.75 - w_e if sign < 0 else 1.75, y_r2 + 1.88, current=peak('ME5'))
    stub('c1', drain, e.xc, e.dy, peak('ME5'), slide=(e.x0 + 0.5, e.x1 - 0.5))
    gates('c1', 'VBNC', e)
    stub('c1', 'DA' if sign < 0 else 'DB', e.xc, e.sy, peak('ME5'), slide=(e.x0 + 0.5, e.x1 - 0.5))
    cmfb_cascodes.append(e)
    for strip in (e.x0 - 2.25, e.x1 + 1.25) if sign < 0 else (e.x1 + 1.25,):
        tap('ptap1', strip, y_bar + 1.0, strip + 1.0, e.y1, 0.4)

# the clamps and the output devices outward of the wells
clamp, driver = size('MC1'), size('M11')
half_clamp = (SIZES['MC5'][0] / 2, SIZES['MC5'][1], SIZES['MC5'][2])
left = []
x = well_x0 - 1.0 - 2.25
for name, s in (('MEA', clamp), ('MEC', clamp), ('MC5', half_clamp), ('MC6', clamp), ('MC1', clamp)):
    x -= width(s[1], s[2])
    left.append((name, s, x))
    x -= CLAMP_GAP
x -= GAP - CLAMP_GAP + width(driver[1], driver[2])
left.append(('M11', driver, x))
drive_pad = max(0.45, snap(0.28 + stripe(peak('M11'), driver[2], driver[1] + 0.38) / 2))
rz_x = left[-1][2] - drive_pad - GAP - 2.4 + 0.45

r2_nets = {
    'MEA': (('DA', 'PD'), ('DB', 'PD')),
    'MEC': (('VCMC', 'PD'), ('DR', 'PD')),
    'MC5': (('TAIL', 'PD'), ('TAIL', 'PD')),
    'MC6': (('F1', 'PD'), ('F2', 'PD')),
    'MC1': (('X1', 'PD'), ('X2', 'PD')),
    'M11': (('VOP', 'X1'), ('VON', 'X2')),
}
r2 = {}
for name, s, x in left:
    for sign, nets in mirror(*r2_nets[name]):
        if nets is None:
            continue
        xu = x if sign < 0 else -x - width(s[1], s[2])
        u = mos('nmos', *s, xu, r2_top - s[0] / s[2], flip=True, current=peak(name))
        r2[(name, sign)] = u
        if name == 'M11':
            strap('c1', nets[0], u, peak(name))
        else:
            stub('c1', nets[0], u.xc, u.dy, slide=(u.x0 + 0.5, u.x1 - 0.5))
        gates('c1', nets[1], u)

nmos_half = max(nmos_half, -rz_x + 2.5)
tap('ptap1', -nmos_half, 0, nmos_half, AVSS_RING)
for y in (y_bar_low, y_bar_mid, y_bar):
    tap('ptap1', -nmos_half + 1.0, y, nmos_half - 1.0, y + 1.0, 0.4)
tap('ptap1', -nmos_half, AVSS_RING, -nmos_half + 1.0, ring_top, 0.4)
tap('ptap1', nmos_half - 1.0, AVSS_RING, nmos_half, ring_top, 0.4)
holes = [(well_x0 - 1.0, well_x1 + 1.0), (group[1].x0 - 0.9, group[-2].x1 + 0.9), (-well_x1 - 1.0, -well_x0 + 1.0)]
edges = [-nmos_half] + [x for hole in holes for x in hole] + [nmos_half]
for x0, x1 in zip(edges[0::2], edges[1::2]):
    tap('ptap1', x0, ring_top, x1, ring_top + 1.0)

# nulling resistors at the outer ends of the second row
rz_w, rz_l = SIZES['RZ1']
y_rz = y_c1_top + 1.0
z_pads = []
for sign, out in mirror('VOP', 'VON'):
    x = rz_x if sign < 0 else -rz_x - rz_w
    pcell('rppd', x, y_rz, w=um(rz_w), l=um(rz_l), b='0', ps='0.18u')
    stub('c1', out, x + rz_w / 2, y_rz - 0.28, MILLER)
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
        stub('c2', n[1], u.x0 + 0.35 if u.xc < 0 else u.x1 - 0.35, u.sy, peak('M5') / 2,
             slide=(u.x0 + 0.35, u.x1 - 0.35))
for core, source in well_cores:
    stub('sense', source, core.xc, core.sy, peak('ME1'))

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
c3 = ['F1', 'F2', 'TAIL', 'T1', 'T2', 'X1', 'X2', ('CTA', 'CTB'), ('VOP', 'VON')]
c3_top = channel('c3', pair_top + 0.5, c3)
pair_units = []
for y, flip, pad, nets in rows:
    for s, x, n in zip(pair_specs, pair_x, nets):
        u = mos('pmos', *s, x, y, flip=flip, dummy=n is None, bar=1.0, pad=pad, bus=2.2)
        if n:
            stub('c2' if flip else 'c3', n[0], u.xc, u.dy, peak('M1') / 4)
            gates('mid', n[1], u)
            pair_units.append((u, n[0], flip))
ring('ntap1', -pair_half, pair_bottom, pair_half, pair_top)
for y, flip, pad, nets in rows:
    for x in pair_x[1:]:
        tap('ntap1', x - PAIR_GAP + 1.0, y + 0.6, x - 1.0, y + pair[0] / pair[2] - 0.6)
rect('m1', -pair_half + 0.08, tail_bus[0], pair_half - 0.08, tail_bus[1])
rect('nwell', -pair_half - 0.62, pair_bottom - 0.62, pair_half + 0.62, pair_top + 0.62)

# the tail enters the pair's ring, whose sides take it down to the tail bus
TAIL_DROPS = (-70, -40, -30, -10, 0, 10, 30, 40, 70)
for x in TAIL_DROPS:
    stub('c3', 'TAIL', x, pair_top - 0.5, peak('M0') / 2)

# pmos row in the supply well, flipped: drains down to c3, gates and sources up
tail = size('M0', 2)
r3_names = ['M13', 'M0', 'ME0A', 'MC3', 'M9', 'M10', 'M7', 'M8']
r3_specs = [size('M13'), tail, size('ME0A'), size('MC3'), size('M9', 2), size('M10', 2), size('M7', 2), size('M8', 2)]
r3_current = [peak('M13'), peak('M0') / 2, peak('ME0A'), 0, 0, 0, 0, 0]
r3_nets = [('VOP', 'VBP', None), ('TAIL', 'VBP', None), ('CTA', 'VBP', None), ('T1', 'PDB', None),
           ('T1', 'VBPS', None), ('T2', 'VBPS', None), ('X1', 'VBPC', 'T1'), ('X2', 'VBPC', 'T2')]
swap = {'VOP': 'VON', 'CTA': 'CTB', 'T1': 'T2', 'T2': 'T1', 'X1': 'X2', 'X2': 'X1'}
r3_names = r3_names + r3_names[::-1]
r3_specs = r3_specs + r3_specs[::-1]
r3_current = r3_current + r3_current[::-1]
r3_nets = r3_nets + [tuple(swap.get(n, n) for n in nets) for nets in r3_nets[::-1]]
r3_top = c3_top - 1.0 + 0.5 + 1.1 + max(s[0] / s[2] for s in r3_specs)
c4 = ['T1', 'T2', 'PDB', 'VBPC', 'VBPS', 'VBP']
channel('c4', r3_top + 2.4, c4)
avdd_ring = r3_top + 8.0
r3_x = place(r3_specs)
r3 = []
for name, s, x, (drain, gate, source), i in zip(r3_names, r3_specs, r3_x, r3_nets, r3_current):
    reach = 0.3 if source else avdd_ring + 0.08 - r3_top - 0.78
    u = mos('pmos', *s, x, r3_top - s[0] / s[2], flip=True, reach=reach, current=i)
    r3.append(u)
    if name == 'M13':
        strap('c3', drain, u, i)
    else:
        drops = spread(u)
        for x_stub in drops:
            stub('c3', drain, x_stub, u.dy, i / len(drops))
    gates('c4', gate, u)
    if source:
        stub('c4', source, u.xc, u.sy)
r3_half = -r3_x[0] + 0.65 + 0.5 + 1.0
r3_bottom = r3_top - max(s[0] / s[2] for s in r3_specs) - 1.1 - 1.38
ring('ntap1', -r3_half, r3_bottom, r3_half, avdd_ring + 1.0)
# a strip of well ties across the row, under the devices that reach less deep and round the others,
# since the two sides of the ring lie about 40 um apart (LU.a)
depths = [s[0] / s[2] for s in r3_specs]
shallow = [d for d in depths if d <= max(depths) - 3.5]
depth = max(shallow) if shallow else max(depths)
y_strip = r3_top - depth - 1.1 - 0.38
if y_strip - 1.0 > r3_bottom + 2.0:
    holes = []
    for s, x in sorted(zip(r3_specs, r3_x), key=lambda p: p[1]):
        if s[0] / s[2] > depth:
            hole = [x - 1.0, x + width(s[1], s[2]) + 1.0]
            if holes and hole[0] < holes[-1][1] + 1.0:
                holes[-1][1] = hole[1]
            else:
                holes.append(hole)
    edges = [-r3_half + 1.0] + [e for hole in holes for e in hole] + [r3_half - 1.0]
    for x0, x1 in zip(edges[0::2], edges[1::2]):
        if x1 - x0 > 2.0:
            tap('ntap1', x0, y_strip - 1.0, x1, y_strip, 0.4)
# and a strip just above the gate bars, round the cascodes whose sources lie there, since the ring's
# top side runs 8 um higher over the gate channel
cascodes = [x for name, x in zip(r3_names, r3_x) if name in ('M7', 'M8')]
low = min(cascodes) - 1.0
high = max(x + width(s[1], s[2]) for name, s, x in zip(r3_names, r3_specs, r3_x) if name in ('M7', 'M8')) + 1.0
for x0, x1 in ((-r3_half + 1.0, low), (high, r3_half - 1.0)):
    tap('ntap1', x0, r3_top + 1.5, x1, r3_top + 2.5, 0.4)
rect('nwell', -r3_half - 0.62, r3_bottom - 0.62, r3_half + 0.62, avdd_ring + 1.62)

# trunks of Metal4 at each edge, outermost first, with their width and their Via3 arrays sized for the
# current; they keep outside the pad of the nulling resistor's link to the Miller capacitor
cc_w, cc_l = SIZES['CC1']
x_pad = 0.9 + cc_w + 0.6 + 1.5
# the output's trunk is twice as wide as its current needs and doubled in Metal5, which keeps it near
# 3 Ohm over its 170 um
TRUNKS = [
    (('VOP', 'VON'), ['c1', 'c3'], peak('M11'), 2 * wire(peak('M11')), True),
    (('X1', 'X2'), ['c1', 'c3'], MILLER, 0.6, False),
    (('F1', 'F2'), ['c0', 'c1', 'c2', 'c3'], peak('M1'), 0.6, False),
    (('TAIL', 'TAIL'), ['c1', 'c3'], 0, 0.6, False),
    (('CTA', 'CTB'), ['sense', 'c3'], peak('ME0A'), 0.6, False),
    (('T1', 'T2'), ['c3', 'c4'], 0, 0.6, False),
]


def trunk_room(nets, names, current, least, double):
    # as wide as its current needs, and as its Via3 array needs on the narrowest of its tracks
    n = cuts(current) if current else 1
    rows = min(max(1, int((track_width[(name, nets[0])] + 0.2) / CUT_PITCH)) for name in names)
    return max(least, wire(current), CUT_PITCH * math.ceil(n / min(rows, n)) - 0.12)


trunk_width = [trunk_room(*t) for t in TRUNKS]
bundle = sum(trunk_width) + TRUNK_GAP * (len(TRUNKS) - 1)
half = max(r3_half + 0.62, nmos_half + 0.62, x_pad + 0.8 + bundle + 0.5)

# supply rails over the outer rings
for y1, y2, ring_y, net in ((-1.5, AVSS_RING, AVSS_RING / 2, 'AVSS'), (avdd_ring, avdd_ring + 3.0, avdd_ring + 0.5, 'AVDD')):
    rect('m2', -half, y1, half, y2)
    rect('m3', -half, y1, half, y2)
    reach_x = min(nmos_half if net == 'AVSS' else r3_half, half) - 2.0
    for i in range(-int(reach_x // 8.0), int(reach_x // 8.0) + 1):
        via(i * 8.0, ring_y, 'm1', 'm3', 4, 2 if net == 'AVDD' else 3)
    label('m3', net, 0, (y1 + y2) / 2)

# Metal2 over the outer ring pieces takes the output stage current down to the rail
# up to the nulling resistor's stub, and a Via1 row along the ring above the hanging devices
side_inner = max(-rz_x - 0.35, -r1[1].x0 + 1.5)
PIECE = max(1.0, wire(peak('M11')) + 0.5)
for sign in (-1, 1):
    x_out, x_in = sign * (half - 0.3), sign * side_inner
    x_piece = -sign * (well_x0 - 1.0)
    rect('m2', x_out, -1.5, x_in, ring_top + 1.0)
    rect('m2', x_in, ring_top, x_piece, ring_top + PIECE)
    for i in range(int((ring_top - AVSS_RING) // 4.0)):
        via(sign * (nmos_half - 0.5), AVSS_RING + 1.0 + 4.0 * i, 'm1', 'm2', 1, 2)
    x_a, x_b = sign * (nmos_half - 1.3), x_piece + sign * 0.3
    columns = int((abs(x_a - x_b) + 0.12) / CUT_PITCH)
    via((x_a + x_b) / 2, ring_top + 0.5, 'm1', 'm2', columns, 2)

# miller capacitors over the nmos rows, sense capacitors over the pair
cs_w, cs_l = SIZES['CS1']
y_cs = tail_bus[1] + 6.0
for sign, (out, first, tail_net, fold, sense, source) in mirror(
        ('VOP', 'X1', 'CTA', 'F1', 'VSP', 'T1'), ('VON', 'X2', 'CTB', 'F2', 'VSN', 'T2')):
    x = sign * (half - 0.5)
    for (nets, names, current, least, double), w in zip(TRUNKS, trunk_width):
        net = nets[0] if sign < 0 else nets[1]
        x -= sign * w / 2
        trunk(net, x, names, current, w, double)
        x -= sign * (w / 2 + TRUNK_GAP)
    x_trunk = trunk_x[out]
    label('m4', out, x_trunk, tracks[('c3', out)] - 20)

    # the kit allows 5625 um2 of MIM a device, so the capacitor is stacked from parallel units
    x_cc = 0.9 if sign > 0 else -0.9 - cc_w
    units = math.ceil(cc_w * cc_l / 5625)
    unit_l = cc_l / units
    y_cc = ring_top - units * (unit_l + 1.8)
    for i in range(units):
        pcell('cmim', x_cc, y_cc + 0.6 + i * (unit_l + 1.8), w=um(cc_w), l=um(unit_l))
    plate = (x_cc - 0.6, x_cc + cc_w + 0.6)
    rect('m5', plate[0], y_cc, plate[1], ring_top)
    rect('tm1', x_cc + cc_w / 2 - 2.0, y_cc + 0.6 + unit_l / 2, x_cc + cc_w / 2 + 2.0,
         y_cc + 0.6 + (units - 0.5) * unit_l + (units - 1) * 1.8)
    edge = plate[0] if sign < 0 else plate[1]
    x_first = trunk_x[first]
    y_tab = tracks[('c1', first)] + 10.0
    rect('m5', edge, y_tab - 1.0, x_first + sign * 0.5, y_tab + 1.0)
    via(x_first, y_tab, 'm4', 'm5', 2, 2)

    # the nulling resistor reaches the top plate through Metal3 under the trunks
    x_zero, y_zero = z_pads[0] if sign < 0 else z_pads[1]
    x_link = sign * x_pad
    bottoms = [y_cc + 0.6 + i * (unit_l + 1.8) for i in range(units)]
    if not any(y + 1.0 < y_zero < y + unit_l - 1.0 for y in bottoms):
        raise RuntimeError(f'the link of Rz at y = {y_zero:.2f} misses the top plates of Cc')
    # in 2 x 2 arrays, twice the cuts that its peak needs, for its resistance in series with Rz
    via(x_zero, y_zero, 'm1', 'm3', 2, 2)
    rect('m3', x_zero, y_zero - 0.4, x_link, y_zero + 0.4)
    via(x_link, y_zero, 'm3', 'm5', 2, 2)
    via(x_link, y_zero, 'm5', 'tm1')
    rect('tm1', x_link, y_zero - 1.0, edge - sign * 2.0, y_zero + 1.0)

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
settle_drawn = settle()
for args in settle_drawn:
    draw_stub(*args)
for (name, net), y in tracks.items():
    if (name, net) in spans:
        x1, x2 = spans[(name, net)]
        w = track_width[(name, net)]
        rect('m3', x1 - 0.3, y - w / 2, x2 + 0.3, y + w / 2)


# port labels
for name, net, x in (('mid', 'VIP', -80), ('mid', 'VIN', 80), ('sense', 'VSP', -60), ('sense', 'VSN', 60),
                     ('sense', 'VOCM', 20), ('c4', 'VBP', 0), ('c4', 'VBPS', 0), ('c4', 'VBPC', 0),
                     ('c4', 'PDB', 0), ('c0', 'VBN', 0), ('c1', 'VBNC', 0), ('c1', 'PD', 0)):
    x1, x2 = spans[(name, net)]
    label('m3', net, min(max(x, x1), x2), tracks[(name, net)])

rect('tgo', -half - 0.5, -2.0, half + 0.5, avdd_ring + 3.5)


# the routes above 0.2 mA in the left half, which the right one mirrors
def finger_line(entry, u, drain, share):
    # the inner stripe of a drain or source, from inside the diffusion to its bus
    k = 1 if drain else min(2, u.ng)
    edge, bus = (u.d_edge, u.dy) if drain else (u.s_edge, u.sy)
    along(entry, 'm1', u.column(k), edge + (0.2 if bus < edge else -0.2), u.column(k), bus, share)


def array_at(entry, layer, x1, x2, y, height, share=1.0):
    through(entry, layer, (x1 + x2) / 2, y, abs(x2 - x1) / 2, height / 2, share)


def stripe_share(u):
    return min(1.0, 2.0 / u.ng)


driver_u, source_u, tail_u, cmfb_u = r2[('M11', -1)], r3[0], r3[1], r3[2]
error_u, cascode_u, diode_u, sink_u = well_cores[0][0], cmfb_cascodes[0], r1[1], r1[2]
side_x = -(half - 0.3 + side_inner) / 2
rest = {name: current[0] for name, current in CURRENT.items()}


def strap_span(u):
    return max(u.x0 + 0.1, u.pads[0] + 0.75), min(u.x1 - 0.1, u.pads[1] - 0.75)


r = route('VOP, M13 drain to M11 drain', CURRENT['M11'], 'the output, through both trunks')
finger_line(r, driver_u, True, stripe_share(driver_u))
x1, x2 = strap_span(driver_u)
y_out = tracks[('c1', 'VOP')]
array_at(r, 'Via1', x1, x2, driver_u.dy, 0.8)
along(r, 'm2', driver_u.xc, driver_u.dy, driver_u.xc, y_out)
array_at(r, 'Via2', x1, x2, y_out, track_width[('c1', 'VOP')])
along(r, 'm3', x1, y_out, trunk_x['VOP'], y_out)
through(r, 'Via3', trunk_x['VOP'], y_out, trunk_width[0] / 2, track_width[('c1', 'VOP')] / 2)
y_top = tracks[('c3', 'VOP')]
through(r, 'Via4', trunk_x['VOP'], y_out, trunk_width[0] / 2, track_width[('c1', 'VOP')] / 2, 0.5)
along(r, 'm4+m5', trunk_x['VOP'], y_out, trunk_x['VOP'], y_top)
through(r, 'Via4', trunk_x['VOP'], y_top, trunk_width[0] / 2, track_width[('c3', 'VOP')] / 2, 0.5)
through(r, 'Via3', trunk_x['VOP'], y_top, trunk_width[0] / 2, track_width[('c3', 'VOP')] / 2)
x1, x2 = strap_span(source_u)
along(r, 'm3', trunk_x['VOP'], y_top, x1, y_top)
array_at(r, 'Via2', x1, x2, y_top, track_width[('c3', 'VOP')])
along(r, 'm2', source_u.xc, y_top, source_u.xc, source_u.dy)
array_at(r, 'Via1', x1, x2, source_u.dy, 0.8)
finger_line(r, source_u, True, stripe_share(source_u))

r = route('M11 source to the AVSS rail', CURRENT['M11'], 'up into the ring, along it and down the side strip')
finger_line(r, driver_u, False, stripe_share(driver_u))
array_at(r, 'Via1', driver_u.x0, driver_u.x1, ring_top + 0.5, 1.0)
along(r, 'm2', driver_u.xc, ring_top + PIECE / 2, side_x, ring_top + PIECE / 2)
along(r, 'm2', side_x, ring_top + PIECE / 2, side_x, AVSS_RING / 2)

r = route('M13 source to the AVDD rail', CURRENT['M13'], 'up into the ring and its via stacks')
finger_line(r, source_u, False, stripe_share(source_u))
array_at(r, 'Via1', source_u.x0, source_u.x1, avdd_ring + 0.5, 1.0)
array_at(r, 'Via2', source_u.x0, source_u.x1, avdd_ring + 0.5, 1.0)

r = route('TAIL, a half of M0 to the pair\'s sources', (rest['M0'] / 2, peak('M0') / 2),
          'through the nearest drop into the pair\'s ring and down its side')
drop = min(TAIL_DROPS, key=lambda x: abs(x - tail_u.xc))
x_stub = spread(tail_u)[0]
n = len(spread(tail_u))
y_tail = tracks[('c3', 'TAIL')]
finger_line(r, tail_u, True, stripe_share(tail_u))
through(r, 'Via1', x_stub, tail_u.dy, 0.4, 0.2, 1 / n)
along(r, 'm2', x_stub, tail_u.dy, x_stub, y_tail, 1 / n)
through(r, 'Via2', x_stub, y_tail, 0.4, 0.3, 1 / n)
along(r, 'm3', x_stub, y_tail, drop, y_tail)
through(r, 'Via2', drop, y_tail, 0.6, 0.3)
along(r, 'm2', drop, y_tail, drop, pair_top - 0.5)
through(r, 'Via1', drop, pair_top - 0.5, 0.6, 0.3)
along(r, 'm1', drop, pair_top - 0.5, -pair_half + 0.5, pair_top - 0.5)
along(r, 'm1', -pair_half + 0.5, pair_top - 0.5, -pair_half + 0.5, sum(tail_bus) / 2)

r = route('M0 source to the AVDD rail, a half', (rest['M0'] / 2, peak('M0') / 2), '')
finger_line(r, tail_u, False, stripe_share(tail_u))
array_at(r, 'Via1', tail_u.x0, tail_u.x1, avdd_ring + 0.5, 1.0)
array_at(r, 'Via2', tail_u.x0, tail_u.x1, avdd_ring + 0.5, 1.0)

r = route('F1, the pair\'s drains to the sinks', CURRENT['M1'], 'a quarter of the pair into the c2 track, the trunk, '
          'the c0 track and a sink of 40 % of the side')
pair_u = [u for u, net, flip in pair_units if net == 'F1' and flip][0]
sink_share = peak('M3A') / 2 / peak('M1')
y_c2, y_c0 = tracks[('c2', 'F1')], tracks[('c0', 'F1')]
through(r, 'Via1', pair_u.xc, pair_u.dy, 0.4, 0.2, 0.25)
along(r, 'm2', pair_u.xc, pair_u.dy, pair_u.xc, y_c2, 0.25)
through(r, 'Via2', pair_u.xc, y_c2, 0.4, 0.3, 0.25)
along(r, 'm3', pair_u.xc, y_c2, trunk_x['F1'], y_c2, 0.5)
through(r, 'Via3', trunk_x['F1'], y_c2, trunk_width[2] / 2, 0.3, 0.5)
along(r, 'm4', trunk_x['F1'], y_c2, trunk_x['F1'], y_c0)
through(r, 'Via3', trunk_x['F1'], y_c0, trunk_width[2] / 2, track_width[('c0', 'F1')] / 2)
x_sink = [p for p in settle_drawn if p[1] == 'F1' and p[0] == 'c0' and sink_u.x0 < p[2] < sink_u.x1][0][2]
along(r, 'm3', trunk_x['F1'], y_c0, x_sink, y_c0)
through(r, 'Via2', x_sink, y_c0, 0.6, track_width[('c0', 'F1')] / 2, sink_share)
along(r, 'm2', x_sink, y_c0, x_sink, sink_u.dy, sink_share)
through(r, 'Via1', x_sink, sink_u.dy, 0.6, 0.3, sink_share)
along(r, 'm1', x_sink, sink_u.dy, sink_u.column(1), sink_u.dy, sink_share)
finger_line(r, sink_u, True, sink_share * stripe_share(sink_u))

r = route('Sinks\' sources to the AVSS rail, a side', (rest['M3A'] + rest['M3B'], peak('M3A') + peak('M3B')),
          'a source stripe of a sink, and the stacks of the ring over it')
finger_line(r, sink_u, False, sink_share / 2)
array_at(r, 'Via1', sink_u.x0, sink_u.x1, AVSS_RING / 2, AVSS_RING, sink_share)
array_at(r, 'Via2', sink_u.x0, sink_u.x1, AVSS_RING / 2, AVSS_RING, sink_share)

r = route('CTA, ME0A drain to ME1 source', CURRENT['ME0A'], 'the CMFB tail through its trunk')
x_stub = spread(cmfb_u)[0]
y3, ys = tracks[('c3', 'CTA')], tracks[('sense', 'CTA')]
finger_line(r, cmfb_u, True, stripe_share(cmfb_u))
through(r, 'Via1', x_stub, cmfb_u.dy, 0.5, 0.2)
along(r, 'm2', x_stub, cmfb_u.dy, x_stub, y3)
through(r, 'Via2', x_stub, y3, 0.5, 0.2)
along(r, 'm3', x_stub, y3, trunk_x['CTA'], y3)
through(r, 'Via3', trunk_x['CTA'], y3, trunk_width[4] / 2, 0.2)
along(r, 'm4', trunk_x['CTA'], y3, trunk_x['CTA'], ys)
through(r, 'Via3', trunk_x['CTA'], ys, trunk_width[4] / 2, 0.2)
along(r, 'm3', trunk_x['CTA'], ys, error_u.xc, ys)
through(r, 'Via2', error_u.xc, ys, 0.5, 0.2)
along(r, 'm2', error_u.xc, ys, error_u.xc, error_u.sy)
through(r, 'Via1', error_u.xc, error_u.sy, 0.5, 0.3)
finger_line(r, error_u, False, stripe_share(error_u))

r = route('VCMC, ME1 drain to ME5 drain', CURRENT['ME1'], 'down to the c1 track and up to the cascode')
x_drain = [p for p in settle_drawn if p[1] == 'VCMC' and p[0] == 'c1' and cascode_u.x0 < p[2] < cascode_u.x1
           and abs(p[3] - cascode_u.dy) < 0.01][0][2]
y1 = tracks[('c1', 'VCMC')]
finger_line(r, error_u, True, stripe_share(error_u))
through(r, 'Via1', error_u.xc, error_u.dy, 0.5, 0.3)
along(r, 'm2', error_u.xc, error_u.dy, error_u.xc, y1)
through(r, 'Via2', error_u.xc, y1, 0.5, 0.2)
along(r, 'm3', error_u.xc, y1, x_drain, y1)
through(r, 'Via2', x_drain, y1, 0.5, 0.2)
along(r, 'm2', x_drain, y1, x_drain, cascode_u.dy)
through(r, 'Via1', x_drain, cascode_u.dy, 0.5, 0.3)
finger_line(r, cascode_u, True, stripe_share(cascode_u))

r = route('DA, ME5 source to ME3 drain', CURRENT['ME5'], 'the c1 track, a jumper and the c0 track to the '
          'lower half of ME3')
x_up = [p for p in settle_drawn if p[1] == 'DA' and p[0] == 'c1' and cascode_u.x0 < p[2] < cascode_u.x1][0][2]
x_down = [p for p in settle_drawn if p[1] == 'DA' and p[0] == 'c0' and diode_u.x0 < p[2] < diode_u.x1][0][2]
x_jump = JUMPERS['DA'][0]
y1, y0 = tracks[('c1', 'DA')], tracks[('c0', 'DA')]
finger_line(r, cascode_u, False, stripe_share(cascode_u))
through(r, 'Via1', x_up, cascode_u.sy, 0.5, 0.3)
along(r, 'm2', x_up, cascode_u.sy, x_up, y1)
through(r, 'Via2', x_up, y1, 0.5, 0.2)
along(r, 'm3', x_up, y1, x_jump, y1)
through(r, 'Via3', x_jump, y1, 0.5, 0.2)
along(r, 'm4', x_jump, y1, x_jump, y0)
through(r, 'Via3', x_jump, y0, 0.5, 0.2)
along(r, 'm3', x_jump, y0, x_down, y0)
through(r, 'Via2', x_down, y0, 0.5, 0.2, 0.5)
along(r, 'm2', x_down, y0, x_down, diode_u.dy, 0.5)
through(r, 'Via1', x_down, diode_u.dy, 0.5, 0.3, 0.5)
finger_line(r, diode_u, True, stripe_share(diode_u) / 2)

r = route('ME3 source to the AVSS rail', CURRENT['ME3'], 'the lower half of ME3 and the stacks of the ring under it')
finger_line(r, diode_u, False, stripe_share(diode_u) / 2)
array_at(r, 'Via1', diode_u.x0, diode_u.x1, AVSS_RING / 2, AVSS_RING, 0.5)
array_at(r, 'Via2', diode_u.x0, diode_u.x1, AVSS_RING / 2, AVSS_RING, 0.5)

for net, y, about in (('AVSS', (-1.5 + AVSS_RING) / 2, 'Metal2 and Metal3 from the edge to the label, half of the supply'),
                      ('AVDD', avdd_ring + 1.5, 'as AVSS')):
    r = route(f'{net} rail, a half', (SUPPLY[0] / 2, SUPPLY[1] / 2), about)
    along(r, 'm2+m3', -half + 0.5, y, 0, y)

r = route('Miller path, X1 to VOP through Cc and Rz', (0, MILLER), 'only while the first stage slews; '
          'the capacitor and the resistor body left out')
y_tab = tracks[('c1', 'X1')] + 10.0
x_zero, y_zero = z_pads[0]
plate_edge = -0.9 - cc_w - 0.6
along(r, 'm4', trunk_x['X1'], tracks[('c1', 'X1')], trunk_x['X1'], y_tab)
through(r, 'Via4', trunk_x['X1'], y_tab, 0.5, 0.5)
along(r, 'm5', trunk_x['X1'], y_tab, plate_edge, y_tab)
through(r, 'Via4', -x_pad, y_zero, 0.5, 0.5)
through(r, 'Via3', -x_pad, y_zero, 0.5, 0.5)
along(r, 'm3', -x_pad, y_zero, x_zero, y_zero)
through(r, 'Via2', x_zero, y_zero, 0.5, 0.5)
through(r, 'Via1', x_zero, y_zero, 0.5, 0.5)
through(r, 'Via1', x_zero, y_rz - 0.28, 0.5, 0.3)
along(r, 'm2', x_zero, y_rz - 0.28, x_zero, y_out)
through(r, 'Via2', x_zero, y_out, 0.5, track_width[('c1', 'VOP')] / 2)

with open(output.rsplit('.', 1)[0] + '.routes.json', 'w') as handle:
    json.dump(ROUTES, handle, indent=1)

top.write(output)
