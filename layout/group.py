# make gds: klayout -zz -r layout/group.py from the project root, KLAYOUT_PATH set to the kit's
# klayout folder; writes build/gds/group.gds
import os
import re
import pya

# ---- SIZES
# (w um, l um, m) as cells/pixel.sp and cells/ext.sp give them, and the drawn fingers: a device
# of m units is drawn as one device of total width w*m in that many fingers. Capacitors and the
# isolbox: (w, l). An instance of a subcircuit: (name,), its devices in that subcircuit's table.
PIXEL = {
    'xrst': (1, 1.5, 1, 1), 'xsp': (0.3, 0.45, 1, 1), 'xmod': (0.3, 0.45, 1, 1),
    'xnpd': (1, 1.5, 1, 1), 'xns': (1, 1.5, 1, 1),
    'xnsp': (0.5, 0.45, 1, 1), 'xnss': (0.5, 0.45, 1, 1),
    'xppd': (1.5, 1, 1, 1), 'xps': (1.5, 1, 1, 1),
    'xpsp': (0.5, 0.45, 1, 1), 'xpss': (0.5, 0.45, 1, 1),
    'xcs': (6.2, 6.2), 'xcpd': (4.6, 4.6),
}
FOUR = range(4)
EXT = {
    # L phase: followers, line loads and the replica's input, load and limiter
    **{f'xnf{i}': (8, 1, 1, 1) for i in FOUR},
    **{f'xnl{i}': (16, 2, 1, 4) for i in FOUR},
    'xiso': (14, 12),
    'xrpl': (16, 2, 1, 4), 'xrp': (1.5, 1, 1, 1), 'xrps': (0.5, 0.45, 1, 1),
    'xrpw': (1, 0.45, 1, 1), 'xrplm': (1, 4, 8, 2),
    **{f'xnlm{i}': (1, 4, 8, 2) for i in FOUR},
    **{f'xnwl{i}': (1, 0.45, 1, 1) for i in FOUR},
    **{f'xnsw{i}': (1, 0.45, 1, 1) for i in FOUR},
    **{f'xnfs{i}': (1, 0.45, 1, 1) for i in FOUR},
    **{f'xnfe{i}': (1, 0.45, 1, 1) for i in FOUR},
    **{f'xcf{i}': (1, 2, 1, 1) for i in FOUR},
    'xtp': (4, 4, 6, 3), 'xtps': (1, 0.45, 1, 1),
    'xgnd': (1, 4, 3, 1), 'xgnds': (1, 0.45, 1, 1), 'xfsr': (4, 4, 6, 3),
    'xhsq': (4, 4, 1, 1), 'xhss': (1, 0.45, 1, 1), 'xhsf': (4, 1, 1, 1), 'xhsl': (1, 0.45, 1, 1),
    'xcfs': (1, 0.45, 1, 1),
    # W phase and write
    **{f'xpl{i}': (4, 2, 1, 1) for i in FOUR},
    **{f'xplm{i}': (4, 4, 8, 4) for i in FOUR},
    **{f'xpwp{i}': (2, 0.45, 1, 1) for i in FOUR},
    **{f'xpsw{i}': (2, 0.45, 1, 1) for i in FOUR},
    **{f'xpf{i}': (4, 1, 1, 1) for i in FOUR},
    **{f'xpfs{i}': (1, 0.45, 1, 1) for i in FOUR},
    **{f'xpfe{i}': (1, 0.45, 1, 1) for i in FOUR},
    'xpfw1': (1, 0.45, 1, 1), 'xpfw3': (1, 0.45, 1, 1),
    **{f'xcc{i}': (4, 0.5, 1, 1) for i in FOUR},
    **{f'xwl{i}': ((16, 18.1)[i % 2], 2, 1, 4) for i in FOUR},
    **{f'xws{i}': (2, 0.45, 1, 1) for i in FOUR},
    'xtn': (1, 4, 6, 3), 'xtns': (1, 0.45, 1, 1),
    'xgpu': (4, 4, 3, 3), 'xgpus': (1, 0.45, 1, 1), 'xfsk': (1, 4, 6, 3),
    'xrn': (1, 1.5, 1, 1), 'xrns': (0.5, 0.45, 1, 1),
    'xrnl': (4, 2, 1, 1), 'xrnw': (2, 0.45, 1, 1), 'xrnlm': (4, 4, 8, 4),
    'xlsq': (1, 4, 2, 2), 'xlss': (1, 0.45, 1, 1), 'xlsf': (1, 8, 1, 1), 'xlsh': (1, 0.45, 1, 1),
    'xccs': (1, 0.45, 1, 1), 'xccw': (1, 0.45, 1, 1),
    'xwg': (1, 0.45, 1, 1), 'xwgh': (1, 0.45, 1, 1),
    # parks, bias decoupling, test row
    'xvpk': (1, 0.45, 1, 1), 'xvnk': (1, 0.45, 1, 1),
    'xdcp': (36.4, 36.4), 'xdcn': (36.4, 36.4),
    'xtsn0': (0.5, 0.45, 1, 1), 'xtsn1': (0.5, 0.45, 1, 1),
    'xtsp0': (0.5, 0.45, 1, 1), 'xtsp1': (0.5, 0.45, 1, 1),
    **{f'xtin{i}{side}': ('ext_tin',) for i in range(10) for side in 'sb'},
    **{f'xtip{i}{side}': (1.5, 10, 1, 1) for i in range(10) for side in 'sb'},
}
# a series stack: its units in order from d to s with a common gate, drawn as one PCell of as many
# gates on one active strip, the diffusions between them its inner nodes
EXT_TIN = {f'xu{i}': (1, 1.5, 1, 1) for i in range(10)}
TABLES = {'pixel': PIXEL, 'ext': EXT, 'ext_tin': EXT_TIN}

# ---- FLOORPLAN
# Rows from the bottom; kind n (substrate), p (n-well at vdd), g (n-well at gcp) or i (isolated
# p-well at gcn, inside the column's isolbox).
# 'D:w:l' is a dummy with every terminal on the row's rail; taps are added every 12 um.
# The test row's step (s) and base (b) units share one centroid in each column; a pixel-size
# dummy closes each NMOS row, whose stacks end in pixel-size units.
TEST_N = ['D:1:1.5 ' + r + ' D:1:1.5' for r in (
    'xtin0s xtin0b xtin1b xtin1s', 'xtin2b xtin2s xtin3s xtin3b', 'xtin4s xtin4b xtin5b xtin5s',
    'xtin6b xtin6s xtin7s xtin7b', 'xtin8s xtin8b xtin9b xtin9s')]
TEST_P = ['xtip0s xtip0b xtip1s xtip1b xtip2s', 'xtip2b xtip3s xtip3b xtip4s xtip4b',
          'xtip5b xtip5s xtip6b xtip6s xtip7b', 'xtip7s xtip8b xtip8s xtip9b xtip9s']
EXT_ROWS = (
    [('n', r) for r in TEST_N] + [('p', r) for r in TEST_P] + [
        ('n', 'D:1:4 xnlm0 xnlm1 xrplm xnlm2 xnlm3 D:1:4'),
        ('n', 'D:4:2 xnl0 xnl1 xrpl xnl2 xnl3 D:4:2'),
        ('i', 'xnf0 xnf1 xnf2 xnf3'),
        ('n', 'xtn xfsk xgnd xlsq xlsf D:1:1.5 xrn D:1:1.5 xrns xcf0 xcf1 xcf2 xcf3'),
        ('n', 'xvnk xtns xgnds xlss xccs xccw xhsl xrpw xtsn0 xtsn1 xnwl0 xnsw0 xnwl1 xnsw1 xnwl2'
              ' xnsw2 xnwl3 xnsw3'),
        ('n', 'xpfs0 xpfe0 xpfw1 xpfs1 xpfe1 xpfs2 xpfe2 xpfw3 xpfs3 xpfe3'),
        ('g', 'xpf0 xpf1 xpf2 xpf3'),
        ('p', 'xvpk xgpus xpwp0 xpsw0 xpwp1 xpsw1 xrnw xpwp2 xpsw2 xpwp3 xpsw3 xlsh xwg xwgh'
              ' xws0 xws1 xws2 xws3'),
        ('p', 'xtps xnfs0 xnfe0 xnfs1 xnfe1 xnfs2 xnfe2 xnfs3 xnfe3 xhss xcfs xrps xtsp0 xtsp1'),
        ('p', 'xtp xfsr xhsq xhsf D:1.5:1 xrp D:1.5:1'),
        ('p', 'xwl0 xwl1 xwl2 xwl3'),
        ('p', 'D:4:2 xpl0 xpl1 xrnl xpl2 xpl3 D:4:2 xcc0 xcc1 xcc2 xcc3'),
        ('p', 'D:4:4 xplm0 xplm1 xrnlm D:4:4'),
        ('p', 'xplm2 xplm3 xgpu'),
    ])
PIXEL_ROWS = [('n', 'xrst xmod xsp xnsp xnpd xns xnss'), ('p', 'xpsp xppd xps xpss')]
PIXEL_DUMMY = {'n': 'D:1:1.5', 'p': 'D:1.5:1'}
PIXEL_PITCH = 20.0
# capacitors: (device, x, anchor): ext's from an ext row up, MIM over the column's devices, the
# pixel's at y above its first row
EXT_CAPS = [('xdcn', 2.0, 10), ('xdcp', 44.0, 10)]
PIXEL_CAPS = [('xcs', 1.6, 0.6), ('xcpd', 11.6, 0.6)]

SHIELDED = re.compile(r'c\d(b|bb)\d$')   # branch lines: vss on Metal4 both sides of their spines
GAP = 0.5          # between active areas in a row
TAP_EVERY = 12.0
PITCH = 0.42       # metal 2-4 track pitch
LIB = 'SG13_dev'
# isolbox: drawn turned by 90 degrees, so that its inner p-well of (l - 2.1) x (w - 2.1) um holds the
# four followers in one row; one ptap on gcn at the row's start, none at its end
ISO_INNER = (11.9, 9.9)
ISO_RING = 1.05    # NWell ring width, the PCell's wellwidth
ISO_X0 = 2.4       # row start, clear of the ring on the left
ISO_BELOW = 0.67   # inner edge to the row's active

L = {name: (layer, 0) for name, layer in [
    ('activ', 1), ('poly', 5), ('cont', 6), ('m1', 8), ('v1', 19), ('m2', 10), ('v2', 29),
    ('m3', 30), ('v3', 49), ('m4', 50), ('v4', 66), ('m5', 67), ('tv1', 125), ('tm1', 126),
    ('nwell', 31), ('psd', 14), ('tgo', 44)]}
PIN = {'m3': (30, 2)}


def read_subckts(path, found):
    text = re.sub(r'\n\+', ' ', open(path).read())
    name = None
    for line in text.splitlines():
        line = line.split(';')[0].strip()
        if not line or line.startswith('*'):
            continue
        words = line.split()
        key = words[0].lower()
        if key == '.subckt':
            name = words[1]
            found[name] = {'ports': words[2:], 'devices': [], 'file': path}
        elif key == '.ends':
            name = None
        elif name and key.startswith('x'):
            params = dict(w.split('=') for w in words if '=' in w)
            nodes = [w for w in words[1:] if '=' not in w]
            found[name]['devices'].append((words[0], nodes[:-1], nodes[-1], params))


def um(value):
    return float(value.rstrip('u'))


def check_sizes(cell, table, devices):
    gone = sorted(set(table) - {name for name, _, _, _ in devices})
    if gone:
        raise RuntimeError(f'{cell}.{gone[0]} is drawn here but not in {cells[cell]["file"]}')
    for name, nodes, model, params in devices:
        if name not in table:
            raise RuntimeError(f'{cell}.{name} is in {cells[cell]["file"]} but not drawn here')
        size = table[name]
        if model in cells or isinstance(size[0], str):
            if (model,) != tuple(size):
                raise RuntimeError(f'{cell}.{name} is {model} in {cells[cell]["file"]}, '
                                   f'{size[0]} here')
            check_stack(model)
            continue
        if model in ('cap_cmim', 'isolbox'):
            want = size
            got = (um(params['w']), um(params['l']))
        else:
            want = size[:3]
            got = (um(params['w']), um(params['l']), int(params.get('m', 1)))
        if tuple(float(v) for v in want) != tuple(float(v) for v in got):
            raise RuntimeError(f'size of {cell}.{name} is {got} in {cells[cell]["file"]}, '
                               f'{want} here')


def check_stack(sub):
    """A subcircuit drawn as one stack: ports d g s b, equal units in series from d to s."""
    ports, devices = cells[sub]['ports'], cells[sub]['devices']
    check_sizes(sub, TABLES[sub], devices)
    if [p.lower() for p in ports] != ['d', 'g', 's', 'b']:
        raise RuntimeError(f'{sub}: ports {ports}, a stack here has d g s b')
    node, unit = ports[0], TABLES[sub][devices[0][0]]
    for k, (name, nodes, model, params) in enumerate(devices):
        d, g, s, b = nodes
        if (d, g, b) != (node, ports[1], ports[3]) or TABLES[sub][name] != unit \
                or unit[2:] != (1, 1):
            raise RuntimeError(f'{sub}.{name} breaks the series stack drawn here')
        if model != devices[0][2]:
            raise RuntimeError(f'{sub}.{name} is {model}, the stack is {devices[0][2]}')
        if (s == ports[2]) != (k == len(devices) - 1) or (s in ports and s != ports[2]):
            raise RuntimeError(f'{sub}.{name} breaks the series stack drawn here')
        node = s


# ---- NETLIST
cells = {}
for f in ('group', 'pixel', 'ext'):
    read_subckts(f'cells/{f}.sp', cells)
check_sizes('pixel', PIXEL, cells['pixel']['devices'])
check_sizes('ext', EXT, cells['ext']['devices'])
PORTS = cells['group']['ports']
INSTANCES = {}
for inst, nodes, sub, _ in cells['group']['devices']:
    INSTANCES[inst.lower()] = (sub, dict(zip(cells[sub]['ports'], nodes)))


def flat_devices(inst):
    sub, conn = INSTANCES[inst]
    table = PIXEL if sub == 'pixel' else EXT
    out = {}
    for name, nodes, model, params in cells[sub]['devices']:
        nets = [conn.get(n, f'{inst}_{n}') for n in nodes]
        if model in cells:
            # a stack: (w, l, units) of its first unit, its nets d g s b
            units = cells[model]['devices']
            w, l, _, _ = TABLES[model][units[0][0]]
            out[name] = ('stack:' + units[0][2], nets, (w, l, len(units)))
        else:
            out[name] = (model, nets, table[name])
    return out


# ---- LAYOUT
ly = pya.Layout()
ly.technology_name = 'sg13g2'
ly.dbu = 0.001
top = ly.create_cell('group')
lay = {k: ly.layer(*v) for k, v in L.items()}
pins = {k: ly.layer(*v) for k, v in PIN.items()}
pcells = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        cell = ly.create_cell(kind, LIB, {k: str(v) for k, v in params.items()})
        pcells[key] = cell.cell_index() if cell else None
        if cell is None:
            raise RuntimeError(f'no PCell {kind} {params}')
    return pcells[key]


def box(layer, x1, y1, x2, y2):
    top.shapes(lay[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def snap(v):
    return round(v / 0.005) * 0.005


def fmt(v):
    return f'{v:.3f}'.rstrip('0').rstrip('.') + 'u'


def shape_boxes(cell, layer):
    out = set()
    for it in cell.begin_shapes_rec(lay[layer]):
        b = it.shape().bbox().transformed(it.trans()).to_dtype(ly.dbu)
        out.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
    return out


class Item:
    """A device, stack, dummy or tap in a row: its width and its terminals (net, x, y) at row
    origin. A stack's inner diffusions take no wire."""

    def __init__(self, kind, nets=None, w=0.0, l=0.0, ng=1, model=''):
        self.kind, self.nets, self.w, self.l, self.ng, self.model = kind, nets, w, l, ng, model
        if kind == 'tap':
            self.width, self.height = 1.0, 0.78
        else:
            self.fw = w / ng
            cell = ly.cell(pcell('nmosHV' if 'nmos' in model else 'pmosHV',
                                 w=fmt(w), l=fmt(l), ng=ng))
            act = cell.bbox_per_layer(lay['activ']).to_dtype(ly.dbu)
            self.width, self.height = act.width(), self.fw
            self.fingers = sorted((b[0], b[2]) for b in shape_boxes(cell, 'poly'))
            self.strips = sorted({round((b[0] + b[2]) / 2, 3) for b in shape_boxes(cell, 'm1')})
            assert len(self.strips) == ng + 1 and len(self.fingers) == ng, (model, w, l, ng)

    def terminals(self):
        if self.kind == 'tap':
            return [(self.nets, 0.5, 0.39)]
        d, g, s, _ = self.nets
        if self.kind == 'stack':
            out = [(d, self.strips[0], self.fw - 0.155), (s, self.strips[-1], self.fw - 0.155)]
        else:
            out = [((s, d)[i % 2], x, self.fw - 0.155) for i, x in enumerate(self.strips)]
        out.append((g, self.gate_x(), self.fw + 0.4))
        return out

    def draw(self, x0, y0, well):
        t = pya.DTrans(x0, y0)
        if self.kind == 'tap':
            cell = pcell('ptap1' if well in 'ni' else 'ntap1', w='1u', l='0.78u')
            top.insert(pya.DCellInstArray(cell, t))
            return
        cell = pcell('nmosHV' if 'nmos' in self.model else 'pmosHV',
                     w=fmt(self.w), l=fmt(self.l), ng=self.ng)
        top.insert(pya.DCellInstArray(cell, t))
        # pads of 0.31 um for Metal1's minimum area on 0.3 um fingers; the PCells draw no gate
        # contact, so the first finger is extended and contacted above the active area
        fw = self.fw
        for x in self.strips:
            square('m1', x0 + x, y0 + fw - 0.155, 0.155)
        fl, fr = self.fingers[0][0], self.fingers[-1][1]
        for a, b in self.fingers:
            box('poly', x0 + a, y0 + fw, x0 + b, y0 + fw + 0.25)
        gx = self.gate_x()
        box('poly', x0 + min(fl, gx - 0.15), y0 + fw + 0.25, x0 + max(fr, gx + 0.15), y0 + fw + 0.55)
        square('cont', x0 + gx, y0 + fw + 0.4, 0.08)
        square('m1', x0 + gx, y0 + fw + 0.4, 0.155)

    def gate_x(self):
        a, b = self.fingers[0]
        return snap((a + b) / 2)


def make_item(token, devices, well):
    rail = 'vss' if well in 'ni' else 'vdd'
    model = 'sg13_hv_nmos' if well in 'ni' else 'sg13_hv_pmos'
    if token.startswith('D:'):
        _, w, l = token.split(':')
        return Item('dummy', [rail] * 4, float(w), float(l), 1, model)
    model_, nets, size = devices[token]
    if model_.startswith('stack:'):
        w, l, n = size
        return Item('stack', nets, w * n, l, n, model_)
    w, l, m, ng = size
    return Item('mos', nets, w * m, l, ng, model_)


class Row:
    def __init__(self, well, bulk):
        self.well, self.bulk = well, bulk
        self.items = []       # (x, item)
        self.segments = [(0, bulk)]
        self.x = 0.0
        self.last_tap = 0.0
        self.extra = []       # (net, x, y) reached by no device: the isolbox rings

    def add(self, item):
        if item.kind != 'tap' and (not self.items or self.x - self.last_tap > TAP_EVERY):
            self.add_tap()
        if item.kind in ('mos', 'stack') and item.nets[3] != self.bulk:
            raise RuntimeError(f'bulk {item.nets[3]} in a row of {self.bulk}')
        self.items.append((self.x, item))
        self.x += item.width + GAP
        if item.kind == 'tap':
            self.last_tap = self.x

    def add_tap(self):
        self.x += 0.1 if self.items else 0
        self.add(Item('tap', self.bulk))
        self.x += 0.1

    def new_segment(self, x, bulk):
        if self.items[-1][1].kind != 'tap' and self.well != 'i':
            self.add_tap()
        self.x = max(self.x, x)
        self.last_tap = -TAP_EVERY
        self.bulk = bulk
        self.segments.append((len(self.items), bulk))

    def close(self):
        if self.items[-1][1].kind != 'tap' and self.well != 'i':
            self.add_tap()
        self.height = max(it.height for _, it in self.items)

    def parts(self):
        bounds = [s for s, _ in self.segments] + [len(self.items)]
        return [self.items[a:b] for a, b in zip(bounds, bounds[1:])]

    def terminals(self):
        return [(net, x + tx, ty) for x, it in self.items for net, tx, ty in it.terminals()] + self.extra


# ---- ROWS
ext_devices = [flat_devices('xext0'), flat_devices('xext1')]


def ext_row(well, text, x1):
    bulk = {'n': 'vss', 'p': 'vdd', 'g': 'xext0_gcp', 'i': 'xext0_gcn'}[well]
    row = Row(well, bulk)
    row.x = ISO_X0 if well == 'i' else 0.0
    for col in (0, 1):
        if col:
            row.new_segment(x1 + (ISO_X0 if well == 'i' else 0),
                            {'g': 'xext1_gcp', 'i': 'xext1_gcn'}.get(well, bulk))
        for token in text.split():
            row.add(make_item(token, ext_devices[col], well))
        if not col:
            width = row.x
    row.close()
    return row, width


col_x1 = snap(max(ext_row(w, t, 0)[1] for w, t in EXT_ROWS) + 6.0)
rows = [ext_row(w, t, col_x1)[0] for w, t in EXT_ROWS]


def iso_inner(part):
    xl, xr = part[0][0], part[-1][0] + part[-1][1].width
    assert xr - xl <= ISO_INNER[0] - 2.0, 'followers wider than their isolbox'
    return snap((xl + xr - ISO_INNER[0]) / 2)


# each isolbox's ring and buried layer to vdd, through its Metal1 ring's left side
for row in rows:
    if row.well == 'i':
        row.extra = [('vdd', snap(iso_inner(part) - 0.54), 4.0) for part in row.parts()]
first_pixel_row = len(rows)
PIXEL_X0 = 4.5
for r in (0, 1):
    devs = [flat_devices(f'xpx{r}0'), flat_devices(f'xpx{r}1')]
    for well, text in PIXEL_ROWS:
        row = Row(well, 'vss' if well == 'n' else 'vdd')
        row.add(make_item(PIXEL_DUMMY[well], devs[0], well))
        for c in (0, 1):
            assert row.x <= PIXEL_X0 + c * PIXEL_PITCH, 'pixel wider than its pitch'
            row.x = PIXEL_X0 + c * PIXEL_PITCH
            row.add_tap()
            for token in text.split():
                row.add(make_item(token, devs[c], well))
        row.add_tap()
        row.add(make_item(PIXEL_DUMMY[well], devs[1], well))
        row.close()
        rows.append(row)

# ---- CAPACITORS
# (net of the top plate, net of the bottom plate, side, x, anchor row); pads: bottom plate on an
# M5 tab at the left, top plate through a TopMetal1 tab and TopVia1 onto an M5 island at the right
caps = []
for col, x1 in ((0, 0.0), (1, col_x1)):
    devs = ext_devices[col]
    for name, x, y in EXT_CAPS:
        _, nets, size = devs[name]
        caps.append((nets[0], nets[1], size[0], x1 + x, y))
for r in (0, 1):
    for c in (0, 1):
        devs = flat_devices(f'xpx{r}{c}')
        for name, x, y in PIXEL_CAPS:
            _, nets, size = devs[name]
            caps.append((nets[0], nets[1], size[0], PIXEL_X0 + c * PIXEL_PITCH + x,
                         ('pixel', r, y)))


def cap_pads(cap):
    top_net, bottom_net, side, x, _ = cap
    return [(bottom_net, snap(x - 0.95)), (top_net, snap(x + side + 1.51))]


# ---- SPINES
# Nets on several rows meet on a vertical Metal4 spine; the rows carry them on Metal3 tracks.
net_rows = {}
for k, row in enumerate(rows):
    for net, x, y in row.terminals():
        net_rows.setdefault(net, {}).setdefault(k, []).append(x)


def cap_row(cap):
    y = cap[4]
    if isinstance(y, tuple):
        return first_pixel_row + 2 * y[1], first_pixel_row + 2 * y[1] + 3
    return int(y), int(y) + 6


spines = []       # [net, x, row_lo, row_hi, rows joined, cap pad (index) or None]
for i, cap in enumerate(caps):
    lo, hi = cap_row(cap)
    for net, x in cap_pads(cap):
        target = min(net_rows[net], key=lambda k: abs(k - lo))
        spines.append([net, x, min(lo, target), max(hi, target), [target], (i, net)])
occupied = [(x, lo, hi) for _, x, lo, hi, _, _ in spines]


def free(x, lo, hi):
    return all(abs(x - ox) >= PITCH or hi < olo or lo > ohi for ox, olo, ohi in occupied)


wide = sorted((n for n in net_rows if len(net_rows[n]) > 1), key=lambda n: -len(net_rows[n]))
for net in wide:
    ks = sorted(net_rows[net])
    xs = sorted(x for k in ks for x in net_rows[net][k])
    want = snap(round(xs[len(xs) // 2] / PITCH) * PITCH)
    lo, hi = ks[0], ks[-1]
    sides = (-PITCH, 0, PITCH) if SHIELDED.match(net) else (0,)
    for step in range(2000):
        x = snap(want + (step + 1) // 2 * PITCH * (1 if step % 2 else -1))
        if x > PITCH and all(free(x + d, lo, hi) for d in sides):
            break
    occupied.extend((x + d, lo, hi) for d in sides)
    spines.append([net, x, lo, hi, ks, None])
    ties = [k for k in range(lo, hi + 1) if k in net_rows['vss']]
    for d in sides:
        if d:
            spines.append(['vss', snap(x + d), lo, hi, ties, ('cover', len(spines) - 1)])

# ---- CHANNELS
for k, row in enumerate(rows):
    spans = {}
    for net, x, y in row.terminals():
        spans.setdefault(net, []).append(x)
    for net, x, lo, hi, joined, _ in spines:
        if k in joined:
            spans[net].append(x)
    tracks, row.track = [], {}
    for net in sorted(spans, key=lambda n: min(spans[n])):
        a, b = min(spans[net]) - 0.15, max(spans[net]) + 0.15
        if b - a < 0.8:
            b = a + 0.8
        for t, end in enumerate(tracks):
            if end + 0.3 < a:
                break
        else:
            t = len(tracks)
            tracks.append(0)
        tracks[t] = b
        row.track[net] = (t, snap(a), snap(b))
    row.ntracks = len(tracks)

y = 0.0
for row in rows:
    iso = row.well == 'i'
    row.y0 = snap(y + 1.0 + (ISO_RING + 0.62 + ISO_BELOW if iso else 0))
    row.track_y0 = snap(row.y0 + row.height + 1.2)
    row.top = snap(row.track_y0 + (row.ntracks - 1) * PITCH + 0.3)
    if iso:
        row.top = max(row.top, snap(row.y0 - ISO_BELOW + ISO_INNER[1] + ISO_RING + 0.3))
    y = row.top


def track_y(row, net):
    return snap(row.track_y0 + row.track[net][0] * PITCH)


# ---- DRAW
for k, row in enumerate(rows):
    for x, it in row.items:
        it.draw(x, row.y0, row.well)
    for net, x, ty in row.terminals():
        yv, yt = row.y0 + ty, track_y(row, net)
        square('v1', x, yv, 0.095)
        box('m2', x - 0.1, yv - 0.145, x + 0.1, yt + 0.145)
        square('v2', x, yt, 0.095)
    for net, (t, a, b) in row.track.items():
        yt = track_y(row, net)
        box('m3', a, yt - 0.1, b, yt + 0.1)
    for part in row.parts():
        xl = part[0][0]
        xr = part[-1][0] + part[-1][1].width
        box('tgo', xl - 0.62, row.y0 - 0.62, xr + 0.62, row.y0 + row.height + 0.9)
        if row.well == 'i':
            ix, iy = iso_inner(part), snap(row.y0 - ISO_BELOW)
            w, l = EXT['xiso']
            cell = pcell('isolbox', w=fmt(w), l=fmt(l), cont_ring='O')
            top.insert(pya.DCellInstArray(cell, pya.DTrans(pya.DTrans.R90, pya.DVector(ix + ISO_INNER[0], iy))))
        if row.well in 'pg':
            box('nwell', xl - 0.62, row.y0 - 0.62, xr + 0.62, row.y0 + row.height + 0.62)
            run = []
            for x, it in part + [(0, Item('tap', ''))]:
                if it.kind == 'tap':
                    if run:
                        box('psd', run[0] - 0.18, row.y0 - 0.4, run[1] + 0.18,
                            row.y0 + row.height + 0.4)
                    run = []
                else:
                    run = [run[0] if run else x, x + it.width]

pad_y = {}
for i, cap in enumerate(caps):
    top_net, bottom_net, side, x, where = cap
    if isinstance(where, tuple):
        y = rows[first_pixel_row + 2 * where[1]].y0 + where[2]
    else:
        y = rows[where].y0
    top.insert(pya.DCellInstArray(pcell('cmim', w=fmt(side), l=fmt(side)), pya.DTrans(x, y)))
    yc = snap(y + side / 2)
    lo, hi = cap_row(cap)
    if not rows[lo].y0 <= yc <= rows[min(hi, len(rows) - 1)].top:
        raise RuntimeError(f'pads of the cap at ({x}, {y}) outside the rows their spines hold')
    (_, xb), (_, xt) = cap_pads(cap)
    box('m5', xb - 0.35, yc - 0.35, x - 0.5, yc + 0.35)
    square('v4', xb, yc, 0.095)
    square('m5', xt, yc, 0.31)
    square('tv1', xt, yc, 0.21)
    square('v4', xt, yc, 0.095)
    box('tm1', x + side - 1.0, yc - 0.82, xt + 0.63, yc + 0.82)
    pad_y[(i, bottom_net)] = pad_y[(i, top_net)] = yc

extent = []
for net, x, lo, hi, joined, pad in spines:
    ys = [track_y(rows[k], net) for k in joined]
    for yt in ys:
        square('v3', x, yt, 0.095)
    if pad and pad[0] == 'cover':
        ys.extend(extent[pad[1]])
    elif pad:
        ys.append(pad_y[pad])
    y1, y2 = min(ys) - 0.145, max(ys) + 0.145
    y2 = max(y2, y1 + 0.75)
    extent.append((y1 + 0.145, y2 - 0.145))
    box('m4', x - 0.1, y1, x + 0.1, y2)

# ---- PORTS
for net in PORTS:
    k = min(net_rows[net])
    t, a, b = rows[k].track[net]
    yt = track_y(rows[k], net)
    top.shapes(pins['m3']).insert(pya.DBox(a, yt - 0.1, min(b, a + 0.6), yt + 0.1))
    top.shapes(pins['m3']).insert(pya.DText(net, a + 0.3, yt))

os.makedirs('build/gds', exist_ok=True)
ly.write('build/gds/group.gds')
b = top.dbbox()
print(f'group: {b.width():.1f} x {b.height():.1f} um, {len(rows)} rows, {len(spines)} spines')
