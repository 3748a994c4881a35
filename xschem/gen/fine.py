"""Writes the fine-stage sheets and symbols from the sizes below."""

import sys

from sheet import Sheet, inverter, ports_block, write_symbol

SIZES = {
    "tbuf": {
        "wip": "0.8u", "wep": "0.8u", "wen": "0.4u", "win": "0.4u",
        "why_ip": "2x the nmos for a mid trip, 16 of them load each ramp",
        "why_ep": "as wide as the input device, keeps the shared drain small",
        "why_en": "as wide as the input device, keeps the shared drain small",
        "why_in": "half the pmos, 16 of them load each ramp",
    },
    "tbuf_fast": {
        "wps": "6u", "ls": "0.26u", "wip": "0.8u", "wep": "0.8u", "wen": "0.4u", "win": "0.4u", "wns": "3u",
        "why_ps": "wide, so the input devices set the current",
        "why_ip": "2x the nmos for a mid trip, 8 of them load p1a or p1b",
        "why_ep": "as wide as the input device, keeps the drain on mix small",
        "why_en": "as wide as the input device, keeps the drain on mix small",
        "why_in": "half the pmos, 8 of them load p1a or p1b",
        "why_ns": "wide, so the input devices set the current",
    },
    "fine1": {
        "loads": 3,
        "wcp": "0.3u", "wcn": "0.15u",
        "code_wire": "0.8f", "why_code_wire": "8 um x 0.1 fF/um, to both buffers",
        "why_span": "replica cell loaded as in the ladder, cb lags ca by about 1.32 t_c",
        "why_load_p": "gate load, as the next cell's nand input",
        "why_load_n": "gate load, as the next cell's nand input",
        "why_extra": "extra nand-input load, trims the span",
        "ramp": {"wsp": "20u", "wsn": "10u", "ls": "1u", "wip": "3u", "win": "1.5u"},
        "why_ramp_s": "starved from vbp and vbn, sets a ramp of about twice the ca to cb spacing",
        "why_ramp_i": "input pair, wider than the source so the source sets the current",
        "sharp": {"wp": "4u", "wn": "2u"},
        "why_sharp_p": "sharpens p1a for fine2, edge about twice fine2 spacing",
        "why_sharp_n": "half the pmos for equal edges",
        "wires": [
            ["ca", "1f", "10 um x 0.1 fF/um, to the span cell and the ca ramp driver"],
            ["cb", "1f", "10 um x 0.1 fF/um, span cell to the cb ramp driver"],
            ["span_forward", "1f", "10 um x 0.1 fF/um, span cell to its loads"],
            ["ca_ramp", "4f", "40 um x 0.1 fF/um, to 16 buffer inputs"],
            ["cb_ramp", "4f", "40 um x 0.1 fF/um, to 16 buffer inputs"],
            ["mix_a", "3f", "30 um x 0.1 fF/um, across 16 buffer outputs"],
            ["mix_b", "3f", "30 um x 0.1 fF/um, across 16 buffer outputs"],
            ["ramp_a_p", "0.2f", "2 um x 0.1 fF/um, shared diffusion"],
            ["ramp_a_n", "0.2f", "2 um x 0.1 fF/um, shared diffusion"],
            ["ramp_b_p", "0.2f", "2 um x 0.1 fF/um, shared diffusion"],
            ["ramp_b_n", "0.2f", "2 um x 0.1 fF/um, shared diffusion"],
            ["p1a", "1f", "10 um x 0.1 fF/um, inside the block"],
            ["p1b", "1f", "10 um x 0.1 fF/um, inside the block"],
        ],
    },
    "fine2": {
        "wcp": "0.3u", "wcn": "0.15u",
        "code_wire": "0.8f", "why_code_wire": "8 um x 0.1 fF/um, to both buffers",
        "why_b7": "f2_7 is always low, xb_7 only balances the load on p1b",
        "wop": "3u", "won": "1.5u", "lo": "0.13u",
        "why_op": "drives osc_in, outbuf and the divider clock",
        "why_on": "half the pmos for equal edges",
        "wires": [
            ["mix", "3f", "30 um x 0.1 fF/um, across 16 buffer outputs"],
            ["dco_out", "2f", "20 um x 0.1 fF/um, inside the block"],
        ],
    },
    "bias": {
        "wr": "0.3u", "lb": "1u", "wpd": "2u", "wpm": "2u", "wnd": "1u",
        "why_r1": "stacked pull-down replica, 0.26 um long to hold about 50 uA",
        "why_r2": "same as M3, gate on en stops the current",
        "why_pd": "diode, vbp near 0.25 V",
        "why_pm": "same as M5, copies the current to vbn",
        "why_nd": "diode, vbn near 0.67 V",
        "why_offp": "holds vbp at vdd while en is low",
        "why_offn": "holds vbn at vss while en is low",
        "wires": [
            ["replica", "0.1f", "1 um x 0.1 fF/um, shared diffusion"],
            ["en_n", "0.5f", "5 um x 0.1 fF/um, to the off switch"],
            ["vbn", "2f", "20 um x 0.1 fF/um, inside the block"],
            ["vbp", "2f", "20 um x 0.1 fF/um, inside the block"],
        ],
    },
}

COARSE_PINS = {"vdd": (0, -80), "vss": (0, 80), "fin": (-80, -40), "en": (-80, 0),
               "fout": (80, -40), "rin": (80, 40), "sel": (-40, 80), "rout": (-80, 40)}


def tbuf(name, p):
    starved = "wps" in p
    ports = [("vdd", "inout"), ("vss", "inout"), ("in", "in"), ("en", "in"), ("en_n", "in")]
    ports += [("vbn", "in"), ("vbp", "in")] if starved else []
    ports += [("out", "out")]
    s = Sheet("fine")
    ports_block(s, ports)
    top = "source_p" if starved else "vdd"
    bottom = "source_n" if starved else "vss"
    s.text("pull-up", -40, -420)
    if starved:
        s.mos("pmos", 0, -300, "source_p", "vbp", "vdd", "vdd", p["wps"], p["ls"], p["why_ps"])
    s.mos("pmos", 0, -200, "input_p", "in", top, "vdd", p["wip"], "0.13u", p["why_ip"])
    s.mos("pmos", 0, -100, "out", "en_n", "input_p", "vdd", p["wep"], "0.13u", p["why_ep"])
    s.text("pull-down", -40, 20)
    s.mos("nmos", 0, 100, "out", "en", "input_n", "vss", p["wen"], "0.13u", p["why_en"])
    s.mos("nmos", 0, 200, "input_n", "in", bottom, "vss", p["win"], "0.13u", p["why_in"])
    s.text("enables sit at the output so that a disabled buffer does not couple its input into the shared output",
           -40, 420)
    if starved:
        s.mos("nmos", 0, 300, "source_n", "vbn", "vss", "vss", p["wns"], p["ls"], p["why_ns"])
    wires = [["input_p", "0.1f", "1 um x 0.1 fF/um, shared diffusion"],
             ["input_n", "0.1f", "1 um x 0.1 fF/um, shared diffusion"],
             ["out", "0.3f", "3 um x 0.1 fF/um, drain strap"]]
    if starved:
        wires += [["source_p", "0.1f", "1 um x 0.1 fF/um, shared diffusion"],
                  ["source_n", "0.1f", "1 um x 0.1 fF/um, shared diffusion"]]
    s.wires(wires, 500, -300)
    s.write(name)
    return write_symbol(name, ports)


def code_inverters(s, codes, p, y=-200):
    s.text("code complements", -40, y - 100)
    for k, code in enumerate(codes):
        s.mos("pmos", 200 * k, y, f"{code}_n", code, "vdd", "vdd", p["wcp"], "0.13u", "static, minimum size")
        s.mos("nmos", 200 * k, y + 100, f"{code}_n", code, "vss", "vss", p["wcn"], "0.13u", "static, minimum size")


def fine1(p, tb):
    f1a = [f"f1a_{k}" for k in range(8)]
    f1b = [f"f1b_{k}" for k in range(8)]
    ports = ([("vdd", "inout"), ("vss", "inout"), ("ca", "in")] + [(c, "in") for c in f1a + f1b]
             + [("vbn", "in"), ("vbp", "in"), ("p1a", "out"), ("p1b", "out")])
    s = Sheet("fine")
    ports_block(s, ports)

    s.text("span cell", -40, -620)
    s.inst("coarse_cell", "xspan", 0, -500,
           {"vdd": "vdd", "vss": "vss", "fin": "ca", "en": "vdd", "fout": "span_forward",
            "rin": "vss", "sel": "vss", "rout": "cb"}, COARSE_PINS)
    s.text(p["why_span"], 120, -560)
    for k in range(p["loads"]):
        x = 400 + 200 * k
        first = k == 0
        s.mos("pmos", x, -560, "vdd", "span_forward", "vdd", "vdd", "2u", "0.13u",
              p["why_load_p"] if first else p["why_extra"])
        s.mos("nmos", x, -440, "vss", "span_forward", "vss", "vss", "1.5u", "0.13u",
              p["why_load_n"] if first else p["why_extra"])

    code_inverters(s, f1a + f1b, p)

    s.text("ramp drivers", 1400, -1120)
    s.text("ca and cb see one identical driver each, so both ramps have the same shape", 1400, -1150)
    r = p["ramp"]
    for k, (source, ramp, tag) in enumerate([("ca", "ca_ramp", "a"), ("cb", "cb_ramp", "b")]):
        x = 1400 + 400 * k
        s.mos("pmos", x, -1060, f"ramp_{tag}_p", "vbp", "vdd", "vdd", r["wsp"], r["ls"], p["why_ramp_s"])
        s.mos("pmos", x, -940, ramp, source, f"ramp_{tag}_p", "vdd", r["wip"], "0.13u", p["why_ramp_i"])
        s.mos("nmos", x, -820, ramp, source, f"ramp_{tag}_n", "vss", r["win"], "0.13u", p["why_ramp_i"])
        s.mos("nmos", x, -700, f"ramp_{tag}_n", "vbn", "vss", "vss", r["wsn"], r["ls"], p["why_ramp_s"])

    s.text("interpolator a, f1a_k moves buffer k from ca to cb", -40, 80)
    s.text("interpolator b, f1b_k moves buffer k from ca to cb", -40, 580)
    for codes, mix, y0 in [(f1a, "mix_a", 200), (f1b, "mix_b", 700)]:
        for k, code in enumerate(codes):
            x = 300 * k
            s.inst("tbuf", f"x{mix}_ca_{k}", x, y0,
                   {"vdd": "vdd", "vss": "vss", "in": "ca_ramp", "en": f"{code}_n", "en_n": code,
                    "out": mix}, tb)
            s.inst("tbuf", f"x{mix}_cb_{k}", x, y0 + 250,
                   {"vdd": "vdd", "vss": "vss", "in": "cb_ramp", "en": code, "en_n": f"{code}_n",
                    "out": mix}, tb)

    s.text("output inverters", -40, 1100)
    sh = p["sharp"]
    inverter(s, 0, 1200, "mix_a", "p1a", sh["wp"], sh["wn"], "0.13u", p["why_sharp_p"], p["why_sharp_n"])
    inverter(s, 400, 1200, "mix_b", "p1b", sh["wp"], sh["wn"], "0.13u", p["why_sharp_p"], p["why_sharp_n"])

    s.wires(p["wires"])
    for k, code in enumerate(f1a + f1b):
        s.cap(2900 + 150 * (k % 8), -500 + 120 * (k // 8), f"{code}_n", p["code_wire"], p["why_code_wire"])
    s.write("fine1")
    write_symbol("fine1", ports)


def fine2(p, tb):
    f2 = [f"f2_{k}" for k in range(8)]
    ports = ([("vdd", "inout"), ("vss", "inout"), ("p1a", "in"), ("p1b", "in")] + [(c, "in") for c in f2]
             + [("vbn", "in"), ("vbp", "in"), ("dco_out", "out")])
    s = Sheet("fine")
    ports_block(s, ports)
    code_inverters(s, f2, p)

    s.text("interpolator, f2_k moves buffer k from p1a to p1b", -40, 80)
    for k, code in enumerate(f2):
        x = 300 * k
        s.inst("tbuf_fast", f"xa_{k}", x, 200,
               {"vdd": "vdd", "vss": "vss", "in": "p1a", "en": f"{code}_n", "en_n": code,
                "vbn": "vbn", "vbp": "vbp", "out": "mix"}, tb)
        s.inst("tbuf_fast", f"xb_{k}", x, 450,
               {"vdd": "vdd", "vss": "vss", "in": "p1b", "en": code, "en_n": f"{code}_n",
                "vbn": "vbn", "vbp": "vbp", "out": "mix"}, tb)
    s.text(p["why_b7"], 2100, 380)

    s.text("restoring inverter", -40, 680)
    inverter(s, 0, 800, "mix", "dco_out", p["wop"], p["won"], p["lo"], p["why_op"], p["why_on"])

    s.wires(p["wires"])
    for k, code in enumerate(f2):
        s.cap(2900 + 150 * k, -500, f"{code}_n", p["code_wire"], p["why_code_wire"])
    s.write("fine2")
    write_symbol("fine2", ports)


def bias(p):
    ports = [("vdd", "inout"), ("vss", "inout"), ("en", "in"), ("vbn", "out"), ("vbp", "out")]
    s = Sheet("fine")
    ports_block(s, ports)
    s.text("enable complement", -40, -620)
    s.mos("pmos", 0, -500, "en_n", "en", "vdd", "vdd", "0.3u", "0.13u", "static, minimum size")
    s.mos("nmos", 0, -380, "en_n", "en", "vss", "vss", "0.15u", "0.13u", "static, minimum size")

    s.text("replica of the coarse cell's stacked pull-down", -40, -250)
    s.mos("nmos", 0, -150, "vbp", "en", "replica", "vss", p["wr"], "0.26u", p["why_r1"])
    s.mos("nmos", 0, -30, "replica", "en", "vss", "vss", p["wr"], "0.26u", p["why_r2"])

    s.text("pmos reference and mirror", 500, -250)
    s.mos("pmos", 500, -150, "vbp", "vbp", "vdd", "vdd", p["wpd"], p["lb"], p["why_pd"])
    s.mos("pmos", 500, 100, "vbn", "vbp", "vdd", "vdd", p["wpm"], p["lb"], p["why_pm"])
    s.text("nmos reference", 1000, -250)
    s.mos("nmos", 1000, 100, "vbn", "vbn", "vss", "vss", p["wnd"], p["lb"], p["why_nd"])

    s.text("off state", 1500, -250)
    s.mos("pmos", 1500, -150, "vbp", "en", "vdd", "vdd", "0.3u", "0.13u", p["why_offp"])
    s.mos("nmos", 1500, 100, "vbn", "en_n", "vss", "vss", "0.3u", "0.13u", p["why_offn"])

    s.wires(p["wires"])
    s.write("bias")
    write_symbol("bias", ports)


if __name__ == "__main__":
    which = sys.argv[1:] or ["tbuf", "fine1", "fine2", "bias"]
    slow_pins = tbuf("tbuf", SIZES["tbuf"]) if "tbuf" in which or "fine1" in which else None
    fast_pins = tbuf("tbuf_fast", SIZES["tbuf_fast"]) if "tbuf" in which or "fine2" in which else None
    if "fine1" in which:
        fine1(SIZES["fine1"], slow_pins)
    if "fine2" in which:
        fine2(SIZES["fine2"], fast_pins)
    if "bias" in which:
        bias(SIZES["bias"])
