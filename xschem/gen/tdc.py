"""Writes the pfd and tdc sheets and symbols from the sizes below."""

import sys

from sheet import Sheet, ports_block, write_symbol

SIZES = {
    "stage_fall": {
        "wn": 2.0, "ng": 2, "wp": 0.8, "l": 0.13,
        "note_n": "w=2u ng=2: drives the falling start edge, sized with the rising stage for equal steps",
        "note_p": "w=0.8u: only resets the tap, kept small to unload the stage before",
    },
    "stage_rise": {
        "wp": 4.8, "ng": 2, "wn": 0.6, "l": 0.13,
        "note_p": "w=4.8u ng=2: drives the rising start edge, sized with the falling stage for equal steps",
        "note_n": "w=0.6u: only resets the tap, kept small to unload the stage before",
    },
    "sampler": {
        "p1": 0.2, "n1": 0.5, "n0": 0.5, "p2": 0.3, "n2": 0.4, "p3": 0.4, "n3": 0.3,
        "po": 0.6, "no": 0.3, "pk": 0.15, "nk": 0.15, "lk": 0.5,
        "note_p1": "w=0.2u: two in series, sized with MN1 to align rising and falling tap apertures",
        "note_n1": "w=0.5u: sized with MP1 to align rising and falling tap apertures",
        "note_n0": "w=0.5u: clkb stops a late rising tap from spoiling the evaluation",
        "note_p2": "w=0.3u: precharges b within the low clk phase",
        "note_n2": "w=0.4u: discharges b well inside the stop pulse",
        "note_p3": "w=0.4u: drives qb, the keeper and one output gate",
        "note_n3": "w=0.3u: two in series against the keeper",
        "note_po": "w=0.6u: drives the merge gate and its wire",
        "note_no": "w=0.3u: half the pmos",
        "note_pk": "w=0.15u l=0.5u: weak keeper, holds qb while clk is low",
        "note_nk": "w=0.15u l=0.5u: weak keeper, loses to stage 3",
    },
    "half": {
        # start taper, (wn, wp, ng), first stage sees the falling start input
        "start": [(0.3, 2.4, 1), (1.6, 0.4, 1), (0.6, 3.2, 2)],
        "note_start": ["w=2.4u pmos, 0.3u nmos: light load on the input inverter, fast rising edge",
                       "w=1.6u nmos, 0.4u pmos: skewed for the falling edge",
                       "w=3.2u ng=2 pmos, 0.6u nmos: drives the first chain stage"],
        # stop taper into the sampler clocks
        "stop": [(0.3, 0.95, 1), (3.0, 1.0, 2), (1.0, 6.0, 4)],
        "note_stop": ["w=0.95u pmos: delays the stop so that the zero bin is about one step wide",
                      "w=3u ng=2 nmos: drives clkb of 32 samplers and the clock inverter",
                      "w=6u ng=4 pmos: drives clk of 32 samplers"],
        "tap_um": 6,
        "clock_um": 140,
    },
    "tdc": {
        "in_n": 1.2, "in_p": 1.2,
        "note_in_n": "w=1.2u: one inverter feeds the start of one half and the stop of the other",
        "note_in_p": "w=1.2u: same load on up and dn",
        "merge_n": 0.4, "merge_p": 0.4,
        "note_merge": "w=0.4u: q_k is high when either half has passed tap k",
        "sign_n": 0.3, "sign_p": 0.6,
        "note_sign": "w=0.3u/0.6u: sign is the up half's first tap, high when ref leads",
    },
    "pfd_ff": {
        "px": 0.6, "nx": 0.3, "py": 0.5, "ny": 0.6, "po": 1.2, "no": 0.6, "pk": 0.15, "nk": 0.15, "lk": 0.5,
        "note_px": "w=0.6u: two in series, rearms x in the low clk phase",
        "note_nx": "w=0.3u: clears x on reset",
        "note_py": "w=0.5u: pulls y high on reset",
        "note_ny": "w=0.6u: two in series, sets the clk to output edge",
        "note_po": "w=1.2u: drives four gates in pfd and tdc",
        "note_no": "w=0.6u: half the pmos",
        "note_pk": "w=0.15u l=0.5u: weak keeper, holds y high between edges",
        "note_nk": "w=0.15u l=0.5u: weak keeper, holds y low while up is held",
    },
    "pfd": {
        "nand_n": 0.4, "nand_p": 0.4, "stages": 2, "dn": 0.3, "dp": 0.6, "dl": 0.13, "rn": 0.6, "rp": 0.6,
        "note_nand_n": "w=0.4u: light load on up and dn",
        "note_nand_p": "w=0.4u: same gate load on up and dn",
        "note_dn": "w=0.3u: sets the reset delay",
        "note_dp": "w=0.6u: sets the reset delay",
        "note_rn": "w=0.6u: drives rst into both flip-flops",
        "note_rp": "w=0.6u: drives rst into both flip-flops",
    },
}

PORTS = {
    "tdc_stage_fall": [("vdd", "inout"), ("vss", "inout"), ("a", "in"), ("y", "out")],
    "tdc_stage_rise": [("vdd", "inout"), ("vss", "inout"), ("a", "in"), ("y", "out")],
    "tdc_sampler": [("vdd", "inout"), ("vss", "inout"), ("d", "in"), ("clk", "in"), ("clkb", "in"),
                    ("q", "out"), ("qb", "out")],
    "tdc_half": [("vdd", "inout"), ("vss", "inout"), ("start", "in"), ("stop", "in")]
    + [(f"q_{k}", "out") for k in range(32)] + [(f"qn_{k}", "out") for k in range(32)],
    "pfd_ff": [("vdd", "inout"), ("vss", "inout"), ("clk", "in"), ("rst", "in"), ("q", "out")],
    "pfd": [("vdd", "inout"), ("vss", "inout"), ("ref", "in"), ("fb", "in"), ("clr", "in"),
            ("up", "out"), ("dn", "out")],
    "tdc": [("vdd", "inout"), ("vss", "inout"), ("up", "in"), ("dn", "in")]
    + [(f"q_{k}", "out") for k in range(32)] + [("sign", "out")],
}
PINS = {}


class Grid:
    def __init__(self, x0=0, y0=0, dx=400, dy=140, rows=8):
        self.x0, self.y0, self.dx, self.dy, self.rows, self.k = x0, y0, dx, dy, rows, 0

    def next(self):
        column, row = divmod(self.k, self.rows)
        self.k += 1
        return self.x0 + column * self.dx, self.y0 + row * self.dy


class Block(Sheet):
    """Places devices on a grid and wire loads in a column block of their own."""

    def __init__(self, cell, grid=None):
        super().__init__("tdc")
        self.cell = cell
        self.grid = grid or Grid()
        self.loads = 0
        self.load_origin = (1400, 0)
        ports_block(self, PORTS[cell])

    def device(self, kind, name, d, g, s, w, l, note, ng=1):
        x, y = self.grid.next()
        bulk = "vdd" if kind == "pmos" else "vss"
        self.mos(kind, x, y, d, g, s, bulk, f"{w}u", f"{l}u", note, name, ng)

    def place(self, cell, name, px, py, **nets):
        self.inst(cell, name, px, py, nets, PINS[cell])

    def wire(self, net, length, note=None, per_um=0.1):
        x0, y0 = self.load_origin
        x = x0 + (self.loads // 10) * 300
        y = y0 + (self.loads % 10) * 100
        self.loads += 1
        self.cap(x, y, net, f"{round(length * per_um, 3):g}f", note or f"{length:g} um x {per_um:g} fF/um")

    def save(self):
        self.write(self.cell)


def inverter(b, tag, a, y, wn, wp, l, note_n, note_p, ng=1):
    b.device("pmos", f"MP{tag}", y, a, "vdd", wp, l, note_p, ng)
    b.device("nmos", f"MN{tag}", y, a, "vss", wn, l, note_n, ng)


def nand2(b, tag, a, c, y, wn, wp, l, note_n, note_p):
    mid = f"{y}_mid"
    b.device("pmos", f"MP{tag}0", y, a, "vdd", wp, l, note_p)
    b.device("pmos", f"MP{tag}1", y, c, "vdd", wp, l, None)
    b.device("nmos", f"MN{tag}0", y, a, mid, wn, l, note_n)
    b.device("nmos", f"MN{tag}1", mid, c, "vss", wn, l, None)


def nor2(b, tag, a, c, y, wn, wp, l, note_n, note_p):
    mid = f"{y}_mid"
    b.device("pmos", f"MP{tag}0", mid, a, "vdd", wp, l, note_p)
    b.device("pmos", f"MP{tag}1", y, c, mid, wp, l, None)
    b.device("nmos", f"MN{tag}0", y, a, "vss", wn, l, note_n)
    b.device("nmos", f"MN{tag}1", y, c, "vss", wn, l, None)


def tdc_stage(cell, z):
    b = Block(cell)
    falling = cell == "tdc_stage_fall"
    b.device("pmos", "MP1", "y", "a", "vdd", z["wp"], z["l"], z["note_p"], 1 if falling else z["ng"])
    b.device("nmos", "MN1", "y", "a", "vss", z["wn"], z["l"], z["note_n"], z["ng"] if falling else 1)
    b.save()


def tdc_sampler(z):
    b = Block("tdc_sampler")
    l = 0.13
    b.text("stage 1, transparent while clk is low", -40, -120)
    b.device("pmos", "MP1", "s1", "d", "vdd", z["p1"], l, z["note_p1"])
    b.device("pmos", "MP2", "a", "clk", "s1", z["p1"], l, None)
    b.device("nmos", "MN1", "a", "d", "s0", z["n1"], l, z["note_n1"])
    b.device("nmos", "MN0", "s0", "clkb", "vss", z["n0"], l, z["note_n0"])

    b.text("stage 2, precharges b while clk is low", 360, -120)
    b.device("pmos", "MP3", "b", "clk", "vdd", z["p2"], l, z["note_p2"])
    b.device("nmos", "MN2", "b", "a", "s2", z["n2"], l, z["note_n2"])
    b.device("nmos", "MN3", "s2", "clk", "vss", z["n2"], l, None)

    b.text("stage 3, evaluates on the rising clk", 360, 580)
    b.device("pmos", "MP4", "qb", "b", "vdd", z["p3"], l, z["note_p3"])
    b.device("nmos", "MN4", "qb", "clk", "s3", z["n3"], l, z["note_n3"])
    b.device("nmos", "MN5", "s3", "b", "vss", z["n3"], l, None)

    b.text("output and keeper", 760, 300)
    b.device("pmos", "MP5", "q", "qb", "vdd", z["po"], l, z["note_po"])
    b.device("nmos", "MN6", "q", "qb", "vss", z["no"], l, z["note_no"])
    b.device("pmos", "MP6", "qb", "q", "vdd", z["pk"], z["lk"], z["note_pk"])
    b.device("nmos", "MN7", "qb", "q", "vss", z["nk"], z["lk"], z["note_nk"])

    for net, length in [("s1", 0.5), ("s0", 0.5), ("a", 3), ("b", 3), ("s2", 0.5), ("s3", 0.5)]:
        b.wire(net, length, per_um=0.2)
    b.save()


def pfd_ff(z):
    b = Block("pfd_ff")
    l = 0.13
    b.text("x is armed while clk is low and rst is released", -40, -120)
    b.device("pmos", "MP1", "s1", "rst", "vdd", z["px"], l, z["note_px"])
    b.device("pmos", "MP2", "x", "clk", "s1", z["px"], l, None)
    b.device("nmos", "MN1", "x", "rst", "vss", z["nx"], l, z["note_nx"])

    b.text("y falls on the rising clk when armed", 360, 300)
    b.device("pmos", "MP3", "y", "x", "vdd", z["py"], l, z["note_py"])
    b.device("nmos", "MN2", "y", "clk", "s2", z["ny"], l, z["note_ny"])
    b.device("nmos", "MN3", "s2", "x", "vss", z["ny"], l, None)

    b.text("output and keeper", 760, -120)
    b.device("pmos", "MP4", "q", "y", "vdd", z["po"], l, z["note_po"])
    b.device("nmos", "MN4", "q", "y", "vss", z["no"], l, z["note_no"])
    b.device("pmos", "MP5", "y", "q", "vdd", z["pk"], z["lk"], z["note_pk"])
    b.device("nmos", "MN5", "y", "q", "vss", z["nk"], z["lk"], z["note_nk"])

    for net, length in [("s1", 0.5), ("x", 3), ("y", 3), ("s2", 0.5)]:
        b.wire(net, length)
    b.save()


def pfd(z):
    b = Block("pfd", Grid(300, 0))
    b.load_origin = (2800, 0)
    b.place("pfd_ff", "x1", -100, 0, vdd="vdd", vss="vss", clk="ref", rst="rst", q="up")
    b.place("pfd_ff", "x2", -100, 300, vdd="vdd", vss="vss", clk="fb", rst="rst", q="dn")

    b.text("reset path", 300, -120)
    nand2(b, "1", "up", "dn", "both_b", z["nand_n"], z["nand_p"], 0.13, z["note_nand_n"], z["note_nand_p"])
    delay = ["both_b"] + [f"delay_{k}" for k in range(1, z["stages"] + 1)]
    for k in range(z["stages"]):
        first = k == 0
        inverter(b, f"D{k + 1}", delay[k], delay[k + 1], z["dn"], z["dp"], z["dl"],
                 z["note_dn"] if first else None, z["note_dp"] if first else None)
    inverter(b, "C", "clr", "clr_b", 0.3, 0.6, 0.13, "w=0.3u: clr is static", "w=0.6u: clr is static")
    nand2(b, "2", delay[-1], "clr_b", "rst", z["rn"], z["rp"], 0.13, z["note_rn"], z["note_rp"])

    b.wire("rst", 12, "12 um x 0.1 fF/um, to both flip-flops")
    b.wire("both_b", 3)
    b.wire("both_b_mid", 0.5)
    for net in delay[1:]:
        b.wire(net, 2)
    b.wire("clr_b", 3)
    b.wire("rst_mid", 0.5)
    b.save()


def tdc_half(z):
    b = Block("tdc_half", Grid(0, -600))
    b.load_origin = (0, 800)

    b.text("start taper, the start input falls on its edge", 0, -720)
    start = ["start", "s_1", "s_2", "t_0"]
    for k, (wn, wp, ng) in enumerate(z["start"]):
        note = z["note_start"][k]
        inverter(b, f"START{k + 1}", start[k], start[k + 1], wn, wp, 0.13, note, None, ng)

    b.text("stop taper into the sampler clocks", 0, -120)
    stop = ["stop", "b_1", "clkb", "clk"]
    for k, (wn, wp, ng) in enumerate(z["stop"]):
        note = z["note_stop"][k]
        inverter(b, f"STOP{k + 1}", stop[k], stop[k + 1], wn, wp, 0.13, note, None, ng)

    b.text("delay chain, even stages pass the falling edge and odd stages the rising one", 2000, -520)
    taps = [f"t_{k}" for k in range(34)]
    for k in range(33):
        cell = "tdc_stage_fall" if k % 2 == 0 else "tdc_stage_rise"
        b.place(cell, f"xs{k}", 2000 + 300 * k, -400, vdd="vdd", vss="vss", a=taps[k], y=taps[k + 1])
    b.text("dummy stage: same load on t_32 as on every tap", 2000 + 300 * 32, -600)

    b.text("samplers", 2000, -120)
    for k in range(32):
        tap = k + 1
        q, qb = (f"q_{k}", f"qn_{k}") if tap % 2 == 0 else (f"qn_{k}", f"q_{k}")
        b.place("tdc_sampler", f"xq{k}", 2000 + 300 * k, 0, vdd="vdd", vss="vss", d=taps[tap],
                clk="clk", clkb="clkb", q=q, qb=qb)
    b.text("odd taps fall on the start edge, so q_k is taken from qb where k is even", 2000, 200)

    for net in start[1:3] + ["b_1"]:
        b.wire(net, 3, per_um=0.2)
    for net in ("clkb", "clk"):
        b.wire(net, z["clock_um"], f"{z['clock_um']} um x 0.2 fF/um, along 32 samplers", per_um=0.2)
    for net in taps[:-1]:
        b.wire(net, z["tap_um"], f"{z['tap_um']} um x 0.3 fF/um, stage to stage and sampler, dense bank",
               per_um=0.3)
    b.wire(taps[-1], 1, per_um=0.3)
    b.save()


def tdc(z):
    b = Block("tdc", Grid(0, -600))
    b.load_origin = (0, 800)

    b.text("inputs, each feeds one half's start and the other half's stop", 0, -720)
    inverter(b, "UP", "up", "up_b", z["in_n"], z["in_p"], 0.13, z["note_in_n"], z["note_in_p"])
    inverter(b, "DN", "dn", "dn_b", z["in_n"], z["in_p"], 0.13, None, None)

    b.text("the up half counts while ref leads, the dn half while fb leads", 1600, -1200)
    b.place("tdc_half", "xup", 1600, -400, vdd="vdd", vss="vss", start="up_b", stop="dn_b",
            **{f"q_{k}": f"qu_{k}" for k in range(32)}, **{f"qn_{k}": f"qun_{k}" for k in range(32)})
    b.place("tdc_half", "xdn", 2400, -400, vdd="vdd", vss="vss", start="dn_b", stop="up_b",
            **{f"q_{k}": f"qd_{k}" for k in range(32)}, **{f"qn_{k}": f"qdn_{k}" for k in range(32)})

    b.text("merge and sign", 3000, -720)
    b.grid = Grid(3000, -600)
    for k in range(32):
        nand2(b, f"Q{k}", f"qun_{k}", f"qdn_{k}", f"q_{k}", z["merge_n"], z["merge_p"], 0.13,
              z["note_merge"] if k == 0 else None, None)
    inverter(b, "SIGN", "qun_0", "sign", z["sign_n"], z["sign_p"], 0.13, z["note_sign"], None)

    b.load_origin = (0, 1400)
    for net in ("up_b", "dn_b"):
        b.wire(net, 20, "20 um x 0.2 fF/um, to both halves", per_um=0.2)
    for k in range(32):
        b.wire(f"qun_{k}", 4, per_um=0.2)
        b.wire(f"qdn_{k}", 4, per_um=0.2)
        b.wire(f"q_{k}_mid", 0.5, per_um=0.2)
    b.save()


if __name__ == "__main__":
    which = sys.argv[1:] or ["pfd", "tdc"]
    for cell in PORTS:
        PINS[cell] = write_symbol(cell, PORTS[cell])
    if "tdc" in which:
        tdc_stage("tdc_stage_fall", SIZES["stage_fall"])
        tdc_stage("tdc_stage_rise", SIZES["stage_rise"])
        tdc_sampler(SIZES["sampler"])
        tdc_half(SIZES["half"])
        tdc(SIZES["tdc"])
    if "pfd" in which:
        pfd_ff(SIZES["pfd_ff"])
        pfd(SIZES["pfd"])
