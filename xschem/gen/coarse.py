"""Writes the coarse cell and ladder sheets and the ladder symbol from the sizes below."""

import sys

from sheet import Sheet, ports_block, write_symbol

SIZES = {
    "l": "0.13u",
    "nand": {"wp_fin": "2u", "wp_en": "0.3u", "wn_fin": "1.5u", "wn_en": "3u"},
    "mux": {"wp_sel": "5u", "wp_ring": "3u", "wn_ring": "1.5u", "wn_sel": "3u"},
    "select": {"wp": "0.5u", "wn": "0.3u"},
    "why": {
        "M1": "w=2u: matches the stacked pull-down",
        "M2": "minimum: en is static, keeps fout light",
        "M3": "w=1.5u: ring input at the output end of the stack",
        "M4": "w=3u: static, twice M3 so the stack costs little",
        "M5": "minimum: static select",
        "M6": "minimum: static select",
        "M7": "w=5u: static, wide so the stack costs little",
        "M8": "w=3u: ring device, twice the nmos for equal edges",
        "M9": "w=1.5u: ring device",
        "M10": "w=3u: static, twice M9",
        "M11": "w=5u: same as M7",
        "M12": "w=3u: same as M8",
        "M13": "w=1.5u: same as M9",
        "M14": "w=3u: same as M10",
    },
    "cell_wires": [
        ["fout", "0.8f", "8 um x 0.1 fF/um, nand to both loads"],
        ["rout", "0.6f", "6 um x 0.1 fF/um, mux output strap"],
        ["sel_n", "0.5f", "5 um x 0.1 fF/um, to both mux halves"],
        ["nand_stack", "0.1f", "1 um x 0.1 fF/um, shared diffusion"],
        ["return_p", "0.1f", "1 um x 0.1 fF/um, shared diffusion"],
        ["return_n", "0.1f", "1 um x 0.1 fF/um, shared diffusion"],
        ["turn_p", "0.1f", "1 um x 0.1 fF/um, shared diffusion"],
        ["turn_n", "0.1f", "1 um x 0.1 fF/um, shared diffusion"],
    ],
    "pitch_wire": "1f",
    "why_pitch_wire": "10 um x 0.1 fF/um",
}

# coarse_cell.sym is drawn by hand, so its pin boxes are copied here in port order
CELL_PINS = [("vdd", "inout", 0, -80), ("vss", "inout", 0, 80), ("fin", "in", -80, -40),
             ("en", "in", -80, 0), ("fout", "out", 80, -40), ("rin", "in", 80, 40),
             ("sel", "in", -40, 80), ("rout", "out", -80, 40)]

CELLS = 16
COARSE_PORTS = ([("vdd", "inout"), ("vss", "inout"), ("osc_in", "in"), ("en", "in")]
                + [(f"c_{k}", "in") for k in range(CELLS - 1)] + [("ca", "out")])


def fingers(w):
    return 2 if float(w.rstrip("u")) >= 2 else 1


def device(s, kind, x, y, d, g, src, w, l, why):
    bulk = "vdd" if kind == "pmos" else "vss"
    s.mos(kind, x, y, d, g, src, bulk, w, l, why, ng=fingers(w))


def coarse_cell(z):
    s = Sheet("coarse")
    ports_block(s, [(name, direction) for name, direction, _, _ in CELL_PINS])
    l = z["l"]
    why = z["why"]
    nand = z["nand"]
    mux = z["mux"]

    s.text("forward nand", -40, -420)
    s.text("ring devices at minimum length, twice minimum gave t_c = 145 ps", -40, -460)
    s.text("ng=2 on wide devices halves the drain load on fout and rout", -40, -490)
    device(s, "pmos", 0, -300, "fout", "fin", "vdd", nand["wp_fin"], l, why["M1"])
    device(s, "pmos", 300, -300, "fout", "en", "vdd", nand["wp_en"], l, why["M2"])
    device(s, "nmos", 0, -150, "fout", "fin", "nand_stack", nand["wn_fin"], l, why["M3"])
    device(s, "nmos", 0, -50, "nand_stack", "en", "vss", nand["wn_en"], l, why["M4"])

    s.text("select complement", 700, -420)
    device(s, "pmos", 700, -300, "sel_n", "sel", "vdd", z["select"]["wp"], "0.13u", why["M5"])
    device(s, "nmos", 700, -150, "sel_n", "sel", "vss", z["select"]["wn"], "0.13u", why["M6"])

    s.text("return path, rin when sel is high", -40, 80)
    device(s, "pmos", 0, 200, "return_p", "sel_n", "vdd", mux["wp_sel"], l, why["M7"])
    device(s, "pmos", 0, 300, "rout", "rin", "return_p", mux["wp_ring"], l, why["M8"])
    device(s, "nmos", 0, 450, "rout", "rin", "return_n", mux["wn_ring"], l, why["M9"])
    device(s, "nmos", 0, 550, "return_n", "sel", "vss", mux["wn_sel"], l, why["M10"])

    s.text("turn path, fout when sel is low", 660, 80)
    device(s, "pmos", 700, 200, "turn_p", "sel", "vdd", mux["wp_sel"], l, why["M11"])
    device(s, "pmos", 700, 300, "rout", "fout", "turn_p", mux["wp_ring"], l, why["M12"])
    device(s, "nmos", 700, 450, "rout", "fout", "turn_n", mux["wn_ring"], l, why["M13"])
    device(s, "nmos", 700, 550, "turn_n", "sel_n", "vss", mux["wn_sel"], l, why["M14"])

    s.text("wire loads", 1100, -420)
    for k, (net, value, note) in enumerate(z["cell_wires"]):
        s.cap(1100, -300 + 150 * k, net, value, note)
    s.write("coarse_cell")


def coarse(z):
    s = Sheet("coarse")
    ports_block(s, COARSE_PORTS)
    where = {name: (x, y) for name, _, x, y in CELL_PINS}

    s.text("ladder, cell 0 always in the ring", 0, -200)
    last = CELLS - 1
    for k in range(CELLS):
        s.inst("coarse_cell", f"x{k}", 300 * k, 0, {
            "vdd": "vdd", "vss": "vss",
            "fin": "osc_in" if k == 0 else f"forward_{k}",
            "en": "en" if k == 0 else f"c_{k - 1}",
            "fout": f"forward_{k + 1}",
            "rin": "vss" if k == last else f"return_{k + 1}",
            "sel": "vss" if k == last else f"c_{k}",
            "rout": "ca" if k == 0 else f"return_{k}",
        }, where)
    s.text("cell 15 turns the ring back in band 15", 4500, 150)

    # forward_16 needs the gate load of a next nand, or band 15's step comes out 25 ps short
    s.text("dummy next nand, held off like an unused cell (fout high, en low)", 4900, -200)
    s.mos("pmos", 4900, -100, "vdd", "forward_16", "vdd", "vdd", "2u", "0.13u",
          "w=2u ng=2: copies a cell's M1", ng=2)
    s.mos("nmos", 4900, 50, "vdd", "forward_16", "dummy_stack", "vss", "1.5u", "0.13u",
          "w=1.5u: copies a cell's M3")
    s.mos("nmos", 4900, 150, "dummy_stack", "vss", "vss", "vss", "3u", "0.13u",
          "w=3u ng=2: copies a cell's M4, off", ng=2)
    s.cap(5100, 250, "dummy_stack", "0.1f", "1 um x 0.1 fF/um, shared diffusion", name="C99")

    s.text("wire loads between cells, 10 um pitch", 0, 300)
    nets = [net for k in range(1, CELLS + 1) for net in (f"forward_{k}", f"return_{k}")]
    nets.remove(f"return_{CELLS}")
    for k, net in enumerate(nets):
        s.cap(120 * (k + 1), 450, net, z["pitch_wire"], z["why_pitch_wire"])
    s.write("coarse")
    write_symbol("coarse", COARSE_PORTS)


if __name__ == "__main__":
    which = sys.argv[1:] or ["coarse_cell", "coarse"]
    if "coarse_cell" in which:
        coarse_cell(SIZES)
    if "coarse" in which:
        coarse(SIZES)
