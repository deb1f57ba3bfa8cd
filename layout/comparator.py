# ----------------------------------------------------------------------------
# comparator.py  Comparator and trim banks drawn with klayout.db
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# Sizes in um of each device of the N side and of the centre, by role. The P
# side is drawn as the mirror image of the N side, so its twin takes the same
# size, and devices of one role in a bank or a gate are alike. Kinds are n
# and p (01v8) and nlvt and plvt (01v8_lvt). fingers is the number drawn,
# whatever nf the netlist gives.

DEVICES = {
    # role             kind    w      l      fingers     netlist devices
    "input":         ("nlvt",  20.0,  0.5,   4),      # Xinput_n, Xinput_p
    "cancel":        ("n",     10.0,  0.5,   2),      # Xcancel_n, Xcancel_p
    "tail":          ("n",     4.8,   0.3,   2),      # Xtail
    "tail_pre":      ("p",     0.42,  0.15,  1),      # Xtail_pre
    "precharge":     ("p",     7.56,  0.15,  4),      # Xprecharge_n, Xprecharge_p
    "release_pa":    ("p",     1.68,  0.15,  1),      # Xrelease_pa
    "release_pb":    ("p",     1.68,  0.15,  1),      # Xrelease_pb
    "release_na":    ("n",     0.42,  0.15,  1),      # Xrelease_na
    "release_nb":    ("n",     1.0,   0.15,  1),      # Xrelease_nb
    "run_p":         ("p",     0.42,  0.15,  1),      # Xrun_pa, Xrun_pb, Xrun_pc
    "run_n":         ("n",     1.0,   0.15,  1),      # Xrun_na, Xrun_nb, Xrun_nc
    "tail_on_n":     ("n",     1.26,  0.15,  1),      # Xtail_on_n
    "tail_on_p":     ("p",     1.68,  0.15,  2),      # Xtail_on_p
    "clock_n":       ("n",     0.42,  0.15,  1),      # Xclock_n
    "clock_p":       ("p",     0.84,  0.15,  2),      # Xclock_p
    "latch_tail":    ("plvt",  2.5,   0.7,   1),      # Xlatch_tail_n, Xlatch_tail_p
    "latch_p":       ("plvt",  1.0,   0.35,  1),      # Xlatch_pn, Xlatch_pp
    "latch_n":       ("n",     0.5,   0.15,  1),      # Xlatch_nn, Xlatch_np
    "reset":         ("n",     0.42,  0.15,  1),      # Xreset_n, Xreset_p
    "gate_n":        ("n",     0.42,  0.15,  1),      # Xreset_b_n, Xset_n
    "gate_p":        ("p",     0.84,  0.15,  1),      # Xreset_b_p, Xset_p
    "out_set":       ("p",     2.0,   0.15,  2),      # Xoutn_set, Xoutp_set
    "out_p":         ("p",     0.42,  0.15,  1),      # Xoutn_p, Xoutp_p
    "out_n":         ("n",     0.42,  0.15,  1),      # Xoutn_n, Xoutp_n
    "sign_n":        ("n",     0.42,  0.15,  1),      # Xsign_n
    "sign_p":        ("p",     0.42,  0.15,  1),      # Xsign_p
    "nand0_p":       ("p",     0.42,  0.15,  1),      # Xnand0_pa, Xnand0_pb
    "nand1_p":       ("p",     0.42,  0.15,  1),      # Xnand1_pa, Xnand1_pb
    "nand2_p":       ("p",     0.84,  0.15,  1),      # Xnand2_pa, Xnand2_pb
    "nand3_p":       ("p",     1.68,  0.15,  1),      # Xnand3_pa, Xnand3_pb
    "nand0_n":       ("n",     0.42,  0.15,  1),      # Xnand0_na, Xnand0_nb
    "nand1_n":       ("n",     0.84,  0.15,  1),      # Xnand1_na, Xnand1_nb
    "nand2_n":       ("n",     1.68,  0.15,  1),      # Xnand2_na, Xnand2_nb
    "nand3_n":       ("n",     3.36,  0.15,  1),      # Xnand3_na, Xnand3_nb
}

# Trim capacitor unit (Xcap*) and the number of units in bits 0 to 3
CAP_KIND  = "nlvt"
CAP_W     = 0.42
CAP_L     = 1.04
CAP_UNITS = (1, 2, 4, 8)

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
# Lengths are in nm on the 5 nm grid.

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABEL  = (69, 5)     # met2 text

CUT         = 170    # licon and mcon
LICON_PITCH = 340
MCON_PITCH  = 360
END_SD      = 290    # diffusion beyond the outer gates
INNER_SD    = 280    # contacted diffusion between gates
DIFF_SPACE  = 270
GROUP_SPACE = 600    # lvt to other devices, beyond lvtn.3b
PIN_PITCH   = 480    # gate to gate and contact to contact
ENDCAP      = 130
IMPLANT     = 125
WELL        = 180
LVT         = 180
VT_STEP     = 420    # low-Vt gate to regular gate across diffusion, lvtn.3b
TAP_WIDTH   = 410
TRACK_WIDTH = 200
VIA_PAD     = 320    # met1 and met2 around a via
TRACK_PITCH = 480
TRACK_GAP   = 300    # between two wires on one track
CAP_SPACE   = 360    # head npc to the next trim column
STRAP_WIDTH = 230
SPINE_WIDTH = 300
SPINE_PAD   = 400    # met3 around a via2
SPINE_PITCH = 700

# Gate contact below the diffusion (y from its lower edge), or above it in a
# flipped group. The licon sits 0.3 um out, beyond licon.14, and the npc
# keeps 0.2 um from the channel.
HEAD_LICON  = (-470, -300)
HEAD_POLY   = (-550, -220)
HEAD_LI     = (-555, -215)
HEAD_MET1   = (-530, -240)
HEAD_NPC    = (-570, -200)
BAR_GAP     = 130    # trim unit gates run this far beyond the diffusion to their bar
BAR_WIDTH   = 170
LOW_TRACK   = -830   # first track below a row
HIGH_TRACK  = 300    # first track above the top edge of a row
STRAP_TOP   = 200    # contact straps end this far above the tallest device


def um(value):
    return int(round(value * 1000 / 5)) * 5


def snap(value):
    return int(round(value / 5)) * 5


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Devices are (size key, drain, gate, source). A row lists its centre items,
# the items of its N side from the centre outwards, and items added at its
# right end only. The P side is the mirror image of the N side, with every
# net taken through MIRROR. Nets of bank_n are written bare and renamed by
# BANK_N. Like neighbours in a list share diffusion.
#
# Gate pins leave a row downwards and source and drain pins upwards. A
# flipped group turns this round, so that a node meets its other pins in the
# channel next to it. A split device draws half its fingers, and is listed
# once at each end of a centre, so that its net meets both sides alike.

MIRROR = {
    "integ_n": "integ_p", "source_n": "source_p", "latch_n": "latch_p",
    "reset_b": "set_b", "outn": "outp", "trim4": "trim4_b",
    "inn": "inp",
}
MIRROR.update({value: key for key, value in MIRROR.items()})

BANK_N = {"node": "integ_n", "sel": "trim4", "mag0": "trim0", "mag1": "trim1",
          "mag2": "trim2", "mag3": "trim3", "vdd": "vdd", "vss": "vss"}

PORTS = ["inp", "inn", "clk", "trim4", "trim3", "trim2", "trim1", "trim0", "outp", "outn", "vdd", "vss"]


def mirror_net(net):
    if net.startswith("bank_"):
        return "bank_" + {"n": "p", "p": "n"}[net[5]] + net[6:]
    return MIRROR.get(net, net)


def devices(*found, flip=False, split=False):
    return {"type": "devices", "devices": list(found), "flip": flip, "split": split}


def bank(*found, flip=False):
    rename = lambda net: BANK_N.get(net, "bank_n." + net)
    return devices(*[(key, *map(rename, nets)) for key, *nets in found], flip=flip)


# The N drivers face their gates up, so that the trim bits meet in the
# outermost channel.
def nand_n(bit):
    return bank((f"nand{bit}_n", f"drive{bit}", f"mag{bit}", f"stack{bit}"),
                (f"nand{bit}_n", f"stack{bit}", "sel", "vss"), flip=True)


def nand_p(bit):
    return bank((f"nand{bit}_p", f"drive{bit}", f"mag{bit}", "vdd"),
                (f"nand{bit}_p", f"drive{bit}", "sel", "vdd"), flip=True)


def caps(row, flip=False):
    return {"type": "caps", "row": row, "flip": flip}


def pair(row, flip=False):
    return {"type": "pair", "row": row, "flip": flip}


TAP = {"type": "tap", "flip": False}


def gap(width):
    return {"type": "gap", "width": width, "flip": False}


# The banks stand 3.5 um out from the pair's taps, so that the spines of the
# bank bits drop beside their drivers in the latch rows. With the banks next
# to the taps the bit tracks below the P row reached inwards, outn and outp
# moved beside the latch tracks, and the offset read 1.2 mV at fast.

ROWS = [
    # input pair, first half, and one row of each bank
    ("n", [pair(0)],
          [TAP, gap(3500), caps(0, flip=True), TAP]),

    # input pair, second half, and the other row of each bank
    ("n", [pair(1, flip=True)],
          [TAP, gap(3500), caps(1), TAP]),

    # precharge release and tail enable in the centre, then the PMOS latch,
    # latch tails, precharge, SR latch and bank drivers. The tail_on driver is
    # split to both ends of the centre and the set_b and reset_b gates sit
    # beside it, so that the latch nodes see like neighbours on either side.
    ("p", [devices(("tail_on_p", "tail_on", "run_b", "vdd"), split=True),
           devices(("run_p", "run_b", "set_b", "vdd")),
           devices(("release_pb", "pre_b", "tail", "release_a"), ("release_pa", "release_a", "clk_b", "vdd"),
                   ("clock_p", "clk_b", "clk", "vdd"), ("tail_pre", "tail", "clk", "vdd"), ("run_p", "run_b", "clk", "vdd")),
           devices(("run_p", "run_b", "reset_b", "vdd")),
           devices(("tail_on_p", "tail_on", "run_b", "vdd"), split=True)],
          [devices(("latch_p", "latch_n", "latch_p", "source_n")),
           devices(("latch_tail", "source_n", "integ_n", "vdd")),
           # precharge drains on its two inner columns, not its ends
           devices(("precharge", "vdd", "pre_b", "integ_n"), flip=True),
           devices(("gate_p", "reset_b", "latch_n", "vdd")),
           devices(("out_set", "outn", "reset_b", "vdd"), ("out_p", "outn", "outp", "vdd")),
           TAP, *[nand_p(bit) for bit in range(4)], TAP],
          [devices(("sign_p", "trim4_b", "trim4", "vdd")), TAP]),

    # tail, split to both ends, its enable and the precharge release in the
    # centre, then the NMOS latch, reset, SR latch and bank drivers
    ("n", [devices(("tail", "tail", "tail_on", "vss"), split=True, flip=True),
           devices(("clock_n", "clk_b", "clk", "vss"), ("release_na", "pre_b", "clk_b", "vss"),
                   ("release_nb", "pre_b", "tail", "vss"), ("run_n", "run_c", "reset_b", "vss"),
                   ("run_n", "run_a", "set_b", "run_c"), ("run_n", "run_b", "clk", "run_a"),
                   ("tail_on_n", "tail_on", "run_b", "vss"), flip=True),
           devices(("tail", "tail", "tail_on", "vss"), split=True, flip=True)],
          [devices(("latch_n", "latch_n", "latch_p", "vss"), ("reset", "latch_n", "clk_b", "vss")),
           devices(("gate_n", "reset_b", "latch_n", "vss")),
           devices(("out_n", "outn", "outp", "vss")),
           TAP, *[nand_n(bit) for bit in range(4)], TAP],
          [devices(("sign_n", "trim4_b", "trim4", "vss")), TAP]),
]

# Spines are placed in this order, so that the nodes that set the speed and
# the offset keep theirs beside their pins.
FIRST = ["integ_n", "latch_n", "source_n", "tail", "outn", "reset_b", "clk_b", "pre_b", "tail_on", "inn"]

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

class Shapes:
    def __init__(self):
        self.regions = {name: db.Region() for name in LAYERS}

    def box(self, layer, x1, y1, x2, y2):
        self.regions[layer].insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def add(self, other, transform):
        for name, region in other.regions.items():
            self.regions[name] += region.transformed(transform)


class Pin:
    def __init__(self, channel, net, x, y):
        self.channel, self.net, self.x, self.y = channel, net, x, y


def contact_column(shapes, x, y1, y2, reach, short=False):
    """Licons over [y1, y2], li and mcons on them, and a met1 strap out to reach.
    A short column has two mcons at the end nearest reach, and its li carries
    the rest."""
    count = max(1, (y2 - y1 + CUT) // LICON_PITCH)
    first = snap((y1 + y2) / 2 - (count - 1) * LICON_PITCH / 2 - CUT / 2)
    for index in range(count):
        bottom = first + index * LICON_PITCH
        shapes.box("licon", x - CUT // 2, bottom, x + CUT // 2, bottom + CUT)
    li_bottom, li_top = first - 85, first + (count - 1) * LICON_PITCH + CUT + 85
    shapes.box("li", x - CUT // 2, li_bottom, x + CUT // 2, li_top)
    cuts = max(1, (li_top - li_bottom + 190) // MCON_PITCH)
    low = snap((li_bottom + li_top) / 2 - (cuts - 1) * MCON_PITCH / 2 - CUT / 2)
    if short and cuts > 2:
        cuts = 2
        low = li_top - 85 - CUT - MCON_PITCH if reach > li_top else li_bottom + 85
    for index in range(cuts):
        bottom = low + index * MCON_PITCH
        shapes.box("mcon", x - CUT // 2, bottom, x + CUT // 2, bottom + CUT)
    high = low + (cuts - 1) * MCON_PITCH + CUT + 60
    shapes.box("met1", x - STRAP_WIDTH // 2, min(low - 60, reach), x + STRAP_WIDTH // 2, max(high, reach))


def gate_contact(shapes, x, length, level):
    """Poly head, licon, li, mcon and met1 pad; level maps the offsets below the diffusion."""
    half = max(length // 2, 135)
    shapes.box("poly", x - half, level(HEAD_POLY[0]), x + half, level(HEAD_POLY[1]))
    shapes.box("licon", x - CUT // 2, level(HEAD_LICON[0]), x + CUT // 2, level(HEAD_LICON[1]))
    shapes.box("li", x - CUT // 2, level(HEAD_LI[0]), x + CUT // 2, level(HEAD_LI[1]))
    shapes.box("mcon", x - CUT // 2, level(HEAD_LICON[0]), x + CUT // 2, level(HEAD_LICON[1]))
    shapes.box("met1", x - STRAP_WIDTH // 2, level(HEAD_MET1[0]), x + STRAP_WIDTH // 2, level(HEAD_MET1[1]))


# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------
# A group is drawn from x = 0 to the right with its diffusion from y = 0, and
# its contact straps reach the row's top edge.

def is_lvt(kind):
    return kind.endswith("lvt")


def fingers_of(key, drain, gate, source, split, first=None):
    kind, width, length, count = DEVICES[key]
    ends = (source, drain) if first == source and first != drain else (drain, source)
    found = []
    for _ in range(count // 2 if split else count):
        found.append((um(width / count), um(length), ends[0], gate, ends[1]))
        ends = ends[::-1]
    return kind, found


def pair_fingers(row):
    """One row of the cross-coupled input pair: input_p fingers, the shared
    tail, input_n fingers. Row 0 has input_p on the left and row 1 on the
    right, so the group is common-centroid and each half is the mirror image
    of the other. In each shared drain sits a cancel finger gated by the
    other input, with that drain on both sides of it. The cancel fingers are
    regular-Vt, so the drains beside them are VT_STEP wide."""
    kind, width, length, count = DEVICES["input"]
    cancel_kind, cancel_width, cancel_length, cancels = DEVICES["cancel"]
    size = (um(width / count), um(length))
    if um(cancel_width / cancels) != size[0]:
        raise ValueError("cancel fingers must be as wide as input fingers")
    half, ends = [], ("tail", "integ_p")
    for _ in range(count // 2):
        half.insert(0, (*size, ends[1], "inp", ends[0]))
        ends = ends[::-1]
    for index in range(len(half) - 1, 0, -1):
        if half[index][2] == "integ_p" and len(half) < count // 2 + cancels // 2:
            half.insert(index, (size[0], um(cancel_length), "integ_p", "inn", "integ_p", cancel_kind))
    rename, swap = lambda net: net.replace("integ_p", "integ_n"), {"inp": "inn", "inn": "inp"}
    other = [(w, l, rename(right), swap[gate], rename(left), *own) for w, l, left, gate, right, *own in reversed(half)]
    return kind, (half + other if row == 0 else other + half), size


def cap_share(row):
    """Units of each bit in one of the two rows of a bank. Bits of four or
    more units are split evenly, a bit of two goes to row 1 and a bit of one
    to row 0."""
    share = {}
    for bit, count in enumerate(CAP_UNITS):
        if count >= 4:
            share[bit] = count // 2
        elif count == row + 1:
            share[bit] = count
    return share


def cap_islands(row):
    """Trim units of one row in common-centroid order, like units sharing diffusion."""
    width, unit = um(CAP_W), um(CAP_L)
    share = cap_share(row)
    finger = lambda bit: (width, unit, "bank_n.drive" + str(bit), "integ_n", "bank_n.drive" + str(bit))
    halves = [[finger(bit)] * (share[bit] // 2) for bit in sorted(share, reverse=True) if share[bit] > 1]
    middle = [[finger(bit)] for bit in sorted(share, reverse=True) if share[bit] == 1]
    return halves + middle + halves[::-1]


def widths(item):
    if item["type"] == "devices":
        return [um(DEVICES[key][1] / DEVICES[key][3]) for key, *_ in item["devices"]]
    if item["type"] == "pair":
        return [pair_fingers(0)[2][0]]
    if item["type"] == "caps":
        return [um(CAP_W)]
    return [420]


class Group:
    def __init__(self, kind, height, top):
        self.kind, self.height, self.top = kind, height, top
        self.shapes, self.pins, self.x, self.last = Shapes(), [], 0, None
        self.boxes = {"device": [], "tap": [], "lvt": [], "npc": []}
        self.heads, self.spans = [], []

    def advance(self, kind):
        if self.last is not None:
            self.x += GROUP_SPACE if is_lvt(kind) != is_lvt(self.last) else DIFF_SPACE
        self.last = kind

    def island(self, kind, fingers, flip, short=False):
        """fingers: (width, length, left net, gate net, right net[, kind]); neighbours
        share a net. A finger's own kind overrides the island's, and a low-Vt
        gate keeps VT_STEP from a regular one across their shared diffusion."""
        kinds = [finger[5] if len(finger) > 5 else kind for finger in fingers]
        mixed = len({is_lvt(own) for own in kinds}) > 1
        self.advance(kind)
        width, left = fingers[0][0], self.x
        level = (lambda y: width - y) if flip else (lambda y: y)
        gate_side, contact_side = ("up", "down") if flip else ("down", "up")
        x = left + END_SD
        columns = [(x - 140, fingers[0][2])]
        for index, (_, length, _, gate, right, *_) in enumerate(fingers):
            if mixed and is_lvt(kinds[index]):
                self.boxes["lvt"].append(db.Box(x, 0, x + length, width))
            poly = (-ENDCAP, level(HEAD_POLY[1])) if flip else (HEAD_POLY[1], width + ENDCAP)
            self.shapes.box("poly", x, poly[0], x + length, poly[1])
            gate_contact(self.shapes, x + length // 2, length, level)
            (self.boxes["npc"] if flip else self.heads).append(x + length // 2)
            self.pins.append(Pin(gate_side, gate, x + length // 2, level(HEAD_MET1[0])))
            x += length
            if index + 1 == len(fingers):
                columns.append((x + 140, right))
                x += END_SD
            else:
                step = max(INNER_SD, PIN_PITCH - length)
                if is_lvt(kinds[index]) != is_lvt(kinds[index + 1]):
                    step = max(step, VT_STEP)
                columns.append((x + step // 2, right))
                x += step
        self.shapes.box("diff", left, 0, x, width)
        reach = HEAD_MET1[0] if flip else self.top
        for column, net in columns:
            contact_column(self.shapes, column, 60, width - 60, reach, short)
            self.pins.append(Pin(contact_side, net, column, reach))
        if flip:
            heads = self.boxes["npc"][-len(fingers):]
            self.boxes["npc"][-len(fingers):] = [db.Box(min(heads) - 235, level(HEAD_NPC[1]), max(heads) + 235, level(HEAD_NPC[0]))]
        self.boxes["device"].append(db.Box(left, 0, x, width))
        if is_lvt(kind) and not mixed:
            self.boxes["lvt"].append(db.Box(left, 0, x, width))
        self.spans.append((left, x))
        self.x = x

    def dummy(self, kind, width, length, flip):
        net = "vdd" if kind.startswith("p") else "vss"
        self.island(kind, [(width, length, net, net, net)], flip)

    def devices(self, item):
        run, kind = [], None
        for key, drain, gate, source in item["devices"]:
            device_kind, fingers = fingers_of(key, drain, gate, source, item["split"], run[-1][4] if run else None)
            if run and (device_kind != kind or run[-1][0] != fingers[0][0] or run[-1][4] != fingers[0][2]):
                self.island(kind, run, item["flip"])
                run = []
            run, kind = run + fingers, device_kind
        self.island(kind, run, item["flip"])

    def tap(self):
        self.advance("tap")
        height, left = max(self.height, 420), self.x
        self.shapes.box("tap", left, 0, left + TAP_WIDTH, height)
        contact_column(self.shapes, left + TAP_WIDTH // 2, 60, height - 60, self.top)
        self.pins.append(Pin("up", "vss" if self.kind == "n" else "vdd", left + TAP_WIDTH // 2, self.top))
        self.boxes["tap"].append(db.Box(left, 0, left + TAP_WIDTH, height))
        self.spans.append((left, left + TAP_WIDTH))
        self.x = left + TAP_WIDTH

    def bank(self, row, flip):
        """Trim units of one bank row, turned so that their gates run across
        the row. Each island of cap_islands is a column of diffusion, with a
        dummy column at either end."""
        width, length = um(CAP_W), um(CAP_L)
        step = max(INNER_SD, PIN_PITCH - length)
        heads = width - HEAD_NPC[0]
        pitch = heads + CAP_SPACE
        islands = cap_islands(row)
        dummy = [(width, length, "vss", "vss", "vss")] * max(len(fingers) for fingers in islands)
        base = self.top + HEAD_MET1[0]
        level = (lambda y: base - y) if flip else (lambda y: y)
        far = HEAD_MET1[0] if flip else self.top
        box = lambda layer, x1, y1, x2, y2: self.shapes.box(layer, x1, level(y1), x2, level(y2))

        self.advance(CAP_KIND)
        gates = []
        for fingers in [dummy] + islands + [dummy]:
            x, height = self.x, 2 * END_SD + len(fingers) * length + (len(fingers) - 1) * step
            box("diff", x, 0, x + width, height)
            area = db.Box(x, min(level(0), level(height)), x + width, max(level(0), level(height)))
            self.boxes["device"].append(area)
            self.boxes["lvt"].append(area)

            # The gates of a column meet on a poly bar beyond the diffusion,
            # with one contact at its end. A met1 bar over a contact at each
            # gate ran beside the drain strap and added 3 fF of integ_n to
            # drive coupling.
            y, drains = END_SD, [END_SD - 140]
            for index in range(len(fingers)):
                box("poly", x - ENDCAP, y, x + width + BAR_GAP + BAR_WIDTH, y + length)
                y += length
                drains.append(y + (140 if index + 1 == len(fingers) else step // 2))
                y += step if index + 1 < len(fingers) else 0
            head = x + width + (HEAD_POLY[1] + HEAD_POLY[0]) // -2
            box("poly", x + width + BAR_GAP, HEAD_POLY[0], x + width + BAR_GAP + BAR_WIDTH, y)
            gate_contact(self.shapes, head, -HEAD_POLY[0] + HEAD_POLY[1], level)
            self.boxes["npc"].append(db.Box(x + width - HEAD_NPC[1], min(level(HEAD_NPC[0]), level(HEAD_NPC[1])),
                                            x + heads, max(level(HEAD_NPC[0]), level(HEAD_NPC[1]))))

            # drain contacts and their strap
            for drain in drains:
                box("licon", x + width // 2 - CUT // 2, drain - CUT // 2, x + width // 2 + CUT // 2, drain + CUT // 2)
                box("mcon", x + width // 2 - CUT // 2, drain - CUT // 2, x + width // 2 + CUT // 2, drain + CUT // 2)
                box("li", x + 40, drain - CUT // 2, x + width - 40, drain + CUT // 2)
            strap = (x + 65, x + width - 65)
            end = HEAD_MET1[0] if fingers is dummy else drains[0] - STRAP_WIDTH // 2
            self.shapes.box("met1", strap[0], level(end), strap[1], far)
            self.pins.append(Pin("down" if flip else "up", fingers[0][2], x + width // 2, far))

            # dummy gates tie to the strap
            if fingers is dummy:
                box("met1", strap[0], HEAD_MET1[0], head + STRAP_WIDTH // 2, HEAD_MET1[1])
            else:
                gates.append(head)
            self.spans.append((x - ENDCAP, x + heads))
            self.x = x + pitch
        self.x += heads - pitch

        # cross bar to the inner column
        box("met1", gates[0] - STRAP_WIDTH // 2, HEAD_MET1[0], gates[-1] + STRAP_WIDTH // 2, HEAD_MET1[1])
        self.pins.append(Pin("up" if flip else "down", islands[0][0][3], gates[0], level(HEAD_MET1[0])))

    def draw(self, item):
        """Draws an item and returns its x range."""
        before = len(self.spans)
        if item["type"] == "tap":
            self.tap()
        elif item["type"] == "gap":
            self.x += item["width"]
            self.spans.append((self.x, self.x))
        elif item["type"] == "devices":
            self.devices(item)
        elif item["type"] == "pair":
            kind, fingers, size = pair_fingers(item["row"])
            self.dummy(kind, *size, item["flip"])

            # The pair's 5 um columns take short straps, so that no met1
            # runs beside the tail straps along the integration nodes' drains.
            self.island(kind, fingers, item["flip"], short=True)
            self.dummy(kind, *size, item["flip"])
        elif item["type"] == "caps":
            self.bank(item["row"], item["flip"])
        return self.spans[before][0], self.x


# ----------------------------------------------------------------------------
# Rows, mirrored about x = 0
# ----------------------------------------------------------------------------

class Row:
    def __init__(self, kind, centre, side, extra=()):
        self.kind = kind
        items = centre + side + list(extra)
        self.height = max(width for item in items for width in widths(item))
        flipped = [width for item in items if item["flip"] for width in widths(item)]
        self.top = max([self.height + STRAP_TOP] + [width - HEAD_LI[0] + 200 for width in flipped])

        middle = Group(kind, self.height, self.top)
        spans = [middle.draw(item) for item in centre]
        anchor = next((span for item, span in zip(centre, spans) if item["type"] == "pair"), (0, middle.x))
        shift = -snap((anchor[0] + anchor[1]) / 2)
        outer = Group(kind, self.height, self.top)
        for item in side:
            outer.draw(item)
        offset = max(middle.x + shift, -shift) + GROUP_SPACE
        end = Group(kind, self.height, self.top)
        for item in extra:
            end.draw(item)

        self.shapes, self.pins, self.heads = Shapes(), [], []
        self.boxes = {name: db.Region() for name in middle.boxes}
        placed = [(middle, db.Trans(shift, 0), lambda net: net, 1, shift),
                  (outer, db.Trans(offset, 0), lambda net: net, 1, offset),
                  (outer, db.Trans(db.Trans.M90, -offset, 0), mirror_net, -1, -offset),
                  (end, db.Trans(offset + outer.x + GROUP_SPACE, 0), lambda net: net, 1, offset + outer.x + GROUP_SPACE)]
        for group, transform, rename, sign, move in placed:
            self.shapes.add(group.shapes, transform)
            self.pins += [Pin(pin.channel, rename(pin.net), sign * pin.x + move, pin.y) for pin in group.pins]
            self.heads += [sign * x + move for x in group.heads]
            for name, boxes in group.boxes.items():
                for box in boxes:
                    self.boxes[name].insert(box.transformed(transform))
        self.finish()

    def finish(self):
        """Implants, well and npc over the gate contacts."""
        devices, taps, lvt = self.boxes["device"], self.boxes["tap"], self.boxes["lvt"]
        own, other = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        tap_implant = taps.sized(IMPLANT)
        self.shapes.regions[other] += tap_implant
        self.shapes.regions[own] += devices.sized(IMPLANT).sized(200).sized(-200) - tap_implant
        self.shapes.regions["lvtn"] += lvt.sized(LVT).sized(200).sized(-200)
        if self.kind == "p":
            self.shapes.regions["nwell"].insert((devices + taps).bbox().enlarged(WELL, WELL))
        self.shapes.regions["npc"] += self.boxes["npc"]
        if self.heads:
            self.shapes.box("npc", min(self.heads) - 235, HEAD_NPC[0], max(self.heads) + 235, HEAD_NPC[1])


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
# Below and above each row runs a channel. Each net takes a met2 track in a
# channel and each pin a met1 stub to it. A net in several channels is
# joined by vertical met3 spines: one on the axis or a mirrored pair for a
# centre net, and mirrored spines for a P and N pair. Tracks are filled from
# the left, and a P and N pair that do not overlap share one.
#
# A centre net whose pins lie on one side still takes a mirrored pair. A
# single run_b spine beside latch_p gave it 1.9 fF more coupling than
# latch_n, and the offset reached 10 mV at tt.
#
# A P and N pair that overlap in a channel cross the axis there. They take
# two tracks and swap them at the axis, one through a met2 jog and the other
# over it on met3, so that each runs half its length on either track. Two
# straight tracks of unlike surroundings left 1.2 fF between integ_p and
# integ_n, a 3 mV offset, and 0.4 fF between the couplings of latch_p and
# latch_n to tail, 1.6 mV. Spines keep clear of the crossings.
#
# The trim bits and trim4_b cross the axis only in their outermost channel,
# on its outer tracks, and reach the other channels through a spine at the
# outer end of each side. Full-width trim tracks between the P and N rows
# coupled about 2 fF each into pre_b, outn, reset_b and run_b.

EDGE    = ["trim0", "trim1", "trim2", "trim3", "trim4_b"]    # static, reach both banks
TWIST   = 700    # half-width of a crossing
BLOCKED = TWIST + 700


def channels_of(rows):
    channels = []
    for row in rows:
        for side in ("down", "up"):
            nets = {}
            for pin in row.pins:
                if pin.channel == side:
                    nets.setdefault(pin.net, []).append(pin.x)
            channels.append(nets)
    return channels


def twisted(nets):
    """P and N pairs with pins on both sides of the axis, and none at it."""
    found = []
    for net in sorted(nets):
        partner = mirror_net(net)
        if net < partner and partner in nets:
            xs = nets[net] + nets[partner]
            if min(nets[net]) < 0 < max(nets[net]) and all(abs(x) >= TWIST + 100 for x in xs):
                found.append((net, partner))
    return found


def best_x(channels, found, net):
    """Spine position that adds least track length, nearest the median pin."""
    ranges = [(min(channels[index][net]), max(channels[index][net])) for index in found]
    cost = lambda x: sum(max(high, x) - min(low, x) for low, high in ranges)
    xs = sorted(x for low, high in ranges for x in (low, high))
    middle = xs[len(xs) // 2]
    return min(xs, key=lambda x: (cost(x), abs(x - middle)))


def place_spines(channels):
    present = {}
    for index, nets in enumerate(channels):
        for net in nets:
            present.setdefault(net, []).append(index)
    spans = {net: (min(found), max(found)) for net, found in present.items() if len(found) > 1}
    crossings = [index for index, nets in enumerate(channels) if twisted(nets)]
    taken = []

    def free(x, span):
        if abs(x) < BLOCKED and any(span[0] - 1 <= index <= span[1] + 1 for index in crossings):
            return False
        return all(abs(x - other) >= SPINE_PITCH for other, low, high in taken
                   if span[0] <= high + 1 and low <= span[1] + 1)

    spines = {}
    rank = lambda net: min(FIRST.index(name) if name in FIRST else len(FIRST) for name in (net, mirror_net(net)))
    alone = lambda net: mirror_net(net) in EDGE or mirror_net(net) not in spans
    chosen = [net for net in spans if net not in EDGE and (net <= mirror_net(net) or alone(net))]
    wanted = {net: best_x(channels, present[net], net) for net in chosen}
    for net in sorted(chosen, key=lambda net: (rank(net), mirror_net(net) == net, abs(wanted[net]), net)):
        partner = mirror_net(net)
        if partner != net and alone(net):
            steps = (wanted[net] + sign * step for step in range(0, 200000, 10) for sign in (1, -1))
            spines[net] = [next(x for x in steps if abs(x) >= SPINE_PITCH // 2 and free(x, spans[net]))]
            taken.append((spines[net][0], *spans[net]))
            continue
        if partner == net:
            if free(0, spans[net]):
                spines[net] = [0]
            else:
                x = next(x for x in range(SPINE_PITCH // 2, 200000, 10) if free(x, spans[net]) and free(-x, spans[net]))
                spines[net] = [-x, x]
            taken += [(x, *spans[net]) for x in spines[net]]
            continue
        steps = (wanted[net] + sign * step for step in range(0, 200000, 10) for sign in (1, -1))
        x = next(x for x in steps if abs(x) >= SPINE_PITCH // 2 and free(x, spans[net]) and free(-x, spans[partner]))
        spines[net], spines[partner] = [x], [-x]
        taken += [(x, *spans[net]), (-x, *spans[partner])]

    # edge nets drop at the outermost pin of each side
    for net in [net for net in EDGE if net in spans]:
        xs = [x for index in present[net] for x in channels[index][net]]
        sides = [[side] for side in (-1, 1) if any(x * side > 0 for x in xs)]
        if mirror_net(net) == net:
            sides = [[-1, 1]]
        spines[net] = []
        for signs in sides:
            reach = max(abs(x) for x in xs if any(x * sign > 0 for sign in signs))
            steps = (reach + turn * step for step in range(0, 200000, 10) for turn in (-1, 1))
            x = next(x for x in steps if x > SPINE_PITCH and all(free(sign * x, spans[net]) for sign in signs))
            spines[net] += [sign * x for sign in signs]
            taken += [(sign * x, *spans[net]) for sign in signs]
    return spines, present


def apart(one, other):
    return one[1] + TRACK_GAP <= other[0] or other[1] + TRACK_GAP <= one[0]


def assign_tracks(nets, spines, split=()):
    """Segments (low, high, track) of each net. The span of a centre net that
    crosses the axis is made symmetric, so that every group of wires is, and
    tracks fill alike on both sides. A pair with pins near the axis, which
    cannot cross there, takes two plain tracks. The supply takes the
    outermost track, which shields the channel of the next row: clk_b on the
    last track below the P row coupled 0.23 fF more into inp than into inn,
    0.5 mV of kickback at fast."""
    spans, halves = {}, {}
    for net, xs in nets.items():
        xs = xs + spines.get(net, [])
        spans[net] = (min(xs) - 200, max(xs) + 200)
        if net in split:
            halves[net] = [(min(side) - 200, max(side) + 200) for side in
                           ([x for x in xs if x < 0], [x for x in xs if x > 0]) if side]
        if mirror_net(net) == net and spans[net][0] < 0 < spans[net][1]:
            reach = max(-spans[net][0], spans[net][1])
            spans[net] = (-reach, reach)
    crossing = dict(twisted(nets))
    groups, done = [], set()
    outer = lambda net: (net in ("vdd", "vss"), net in EDGE or mirror_net(net) in EDGE)
    for net in sorted(spans, key=lambda net: (*outer(net), spans[net][0], net)):
        if net in done:
            continue
        partner = mirror_net(net)
        if net in halves:
            groups.append([[(net, span) for span in halves[net]]])
        elif partner == net or partner not in spans or net in EDGE or partner in EDGE:
            groups.append([[(net, spans[net])]])
        elif apart(spans[net], spans[partner]):
            groups.append([[(net, spans[net]), (partner, spans[partner])]])
        elif crossing.get(min(net, partner)) != max(net, partner):
            groups.append([[(net, spans[net])], [(partner, spans[partner])]])
        else:
            jogged, bridged = sorted((net, partner))
            low, high = spans[jogged], spans[bridged]
            groups.append([[(jogged, (low[0], 160)), (bridged, (TWIST - 185, high[1]))],
                           [(jogged, (-160, low[1])), (bridged, (high[0], 185 - TWIST))],
                           [(None, (-BLOCKED, BLOCKED))]])
        done.update(name for layer in groups[-1] for name, _ in layer)
    tracks, found = [], {}
    for group in groups:
        fits = lambda index: all(apart(span, other) for offset, layer in enumerate(group)
                                 for _, span in layer for other in (tracks + [[]] * len(group))[index + offset])
        index = next(index for index in range(len(tracks) + 1) if fits(index))
        tracks += [[] for _ in range(index + len(group) - len(tracks))]
        for offset, layer in enumerate(group):
            for net, span in layer:
                tracks[index + offset].append(span)
                if net:
                    found.setdefault(net, []).append((*span, index + offset))
    return found, len(tracks)


def via2(shapes, x, y):
    shapes.box("via2", x - 100, y - 100, x + 100, y + 100)
    shapes.box("met2", x - 185, y - VIA_PAD // 2, x + 185, y + VIA_PAD // 2)
    shapes.box("met3", x - SPINE_PAD // 2, y - SPINE_PAD // 2, x + SPINE_PAD // 2, y + SPINE_PAD // 2)


def segment(found, net, x):
    return next(track for low, high, track in found[net] if low <= x <= high)


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------

def route(rows):
    channels = channels_of(rows)
    spines, present = place_spines(channels)
    crossing = {net: max(index for index in found if min(channels[index][net]) < 0 < max(channels[index][net]))
                for net, found in present.items() if net in EDGE and len(spines.get(net, [])) == 2}
    plans = [assign_tracks(nets, spines, {net for net in nets if net in crossing and crossing[net] != index})
             for index, nets in enumerate(channels)]
    return channels, spines, present, plans


def build():
    rows = [Row(*row) for row in ROWS]
    channels, spines, present, plans = route(rows)

    # rows upwards, each a track pitch above the last track of the one below
    bases, top = [], None
    for index, row in enumerate(rows):
        below, above = (max(1, plans[2 * index + side][1]) for side in (0, 1))
        base = 0 if top is None else top + TRACK_PITCH - LOW_TRACK + (below - 1) * TRACK_PITCH
        bases.append(base)
        top = base + row.top + HIGH_TRACK + (above - 1) * TRACK_PITCH

    def track_y(channel, track):
        base, row = bases[channel // 2], rows[channel // 2]
        if channel % 2 == 0:
            return base + LOW_TRACK - track * TRACK_PITCH
        return base + row.top + HIGH_TRACK + track * TRACK_PITCH

    shapes = Shapes()
    for row, base in zip(rows, bases):
        shapes.add(row.shapes, db.Trans(0, base))

    # stubs and tracks
    half, pad, line = STRAP_WIDTH // 2, VIA_PAD // 2, TRACK_WIDTH // 2
    for channel, (found, _) in enumerate(plans):
        base, row = bases[channel // 2], rows[channel // 2]
        vias = {net: channels[channel][net] + spines.get(net, []) for net in found}
        for jogged, bridged in twisted(channels[channel]):
            vias[bridged] += [-TWIST, TWIST]
        for pin in row.pins:
            if pin.channel != ("down", "up")[channel % 2]:
                continue
            y = track_y(channel, segment(found, pin.net, pin.x))
            shapes.box("met1", pin.x - half, base + pin.y, pin.x + half, y)
            for layer in ("met1", "met2"):
                shapes.box(layer, pin.x - pad, y - pad, pin.x + pad, y + pad)
            shapes.box("via", pin.x - 75, y - 75, pin.x + 75, y + 75)
        for net, segments in found.items():
            for low, high, track in segments:
                y = track_y(channel, track)
                shapes.box("met2", low, y - line, high, y + line)

                # pads of one track closer than a pad leave a notch
                xs = sorted(x for x in vias[net] if low <= x <= high)
                for one, other in zip(xs, xs[1:]):
                    if other - one < 2 * VIA_PAD:
                        shapes.box("met2", one, y - pad, other, y + pad)

        # crossings
        for jogged, bridged in twisted(channels[channel]):
            lower, upper = (track_y(channel, segment(found, jogged, x)) for x in (-TWIST, TWIST))
            shapes.box("met2", -line, min(lower, upper) - line, line, max(lower, upper) + line)
            lower, upper = (track_y(channel, segment(found, bridged, x)) for x in (TWIST, -TWIST))
            bar = SPINE_PAD // 2
            shapes.box("met3", -TWIST - bar, lower - bar, TWIST + bar, lower + bar)
            shapes.box("met3", -TWIST - bar, min(lower, upper) - bar, -TWIST + bar, max(lower, upper) + bar)
            for x, y in ((TWIST, lower), (-TWIST, upper)):
                via2(shapes, x, y)

    # spines
    for net, xs in spines.items():
        for x in xs:
            ys = [track_y(channel, segment(plans[channel][0], net, x)) for channel in present[net]]
            shapes.box("met3", x - SPINE_WIDTH // 2, min(ys), x + SPINE_WIDTH // 2, max(ys))
            for y in ys:
                via2(shapes, x, y)

            # pads closer than their own size leave a notch
            ys = sorted(ys)
            for one, other in zip(ys, ys[1:]):
                if other - one < 2 * SPINE_PAD:
                    shapes.box("met3", x - SPINE_PAD // 2, one, x + SPINE_PAD // 2, other)

    # port labels on the first track of each
    labels = []
    for net in PORTS:
        channel = present[net][0]
        x = min(channels[channel][net])
        labels.append((net, x, track_y(channel, segment(plans[channel][0], net, x))))
    return shapes, labels


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def write(path):
    shapes, labels = build()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("comparator")
    for name, region in shapes.regions.items():
        top.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
    for net, x, y in labels:
        top.shapes(layout.layer(*LABEL)).insert(db.Text(net, db.Trans(x, y)))
    box = top.bbox()
    print(f"comparator: {box.width() / 1000:.2f} um x {box.height() / 1000:.2f} um = {box.area() / 1e6:.0f} um2")
    layout.write(path)


def picture(gds, path, size=720):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, size, size)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if "--png" in arguments:
        gds = arguments[arguments.index("--png") - 1]
        picture(gds, arguments[arguments.index("--png") + 1])
    else:
        write(arguments[0] if arguments else "build/layout/comparator.gds")
