"""Writes the divider and outbuf sheets and symbols from the sizes below."""

import sys

from sheet import Sheet, inverter, ports_block, write_symbol

SIZES = {
    "ckin_n": "0.4u", "ckin_p": "0.8u", "ckdrv_n": "1u", "ckdrv_p": "2u",
    "rst_n": "0.3u", "rst_p": "0.6u", "dec_n": "0.3u", "dec_p": "0.3u",
    "m_n": "0.5u", "m_p": "1u", "m_ck": "1u",
    "pre": "0.5u", "ev_x": "0.7u", "ev_ck": "0.7u", "rst_pull": "0.5u",
    "out_p": "1u", "out_ck": "0.5u", "out_y": "0.5u",
    "inv_n": "0.4u", "inv_p": "0.8u", "drv_n": "0.6u", "drv_p": "1.2u",
}

SLAVE_PORTS = [("vdd", "inout"), ("vss", "inout"), ("ck", "in"), ("rst", "in"), ("x", "in"), ("q", "out")]
DIVIDER_PORTS = [("vdd", "inout"), ("vss", "inout"), ("clk", "in"), ("n_0", "in"), ("n_1", "in"),
                 ("n_2", "in"), ("rst_n", "in"), ("fb", "out"), ("dith_clk", "out")]
OUTBUF_PORTS = [("vdd", "inout"), ("vss", "inout"), ("in", "in"), ("out", "out")]

L = "0.13u"


def nmos(s, x, y, g, d, src, w, why):
    s.mos("nmos", x, y, d, g, src, "vss", w, L, why)


def pmos(s, x, y, g, d, src, w, why):
    s.mos("pmos", x, y, d, g, src, "vdd", w, L, why)


def wire(s, x, y, net, length):
    # the value keeps its trailing .0 (6.0f), as in the netlists the benches were run on
    s.cap(x, y, net, f"{round(length * 0.1, 3)}f", f"{net}: {length} um x 0.1 fF/um")


def new_sheet(ports):
    s = Sheet("divider")
    ports_block(s, ports)
    return s


def slave(z):
    s = new_sheet(SLAVE_PORTS)
    s.text("precharged stage", -100, -560)
    pmos(s, 0, -450, "ck", "y", "vdd", z["pre"], "small: M4 must overpower it in reset")
    nmos(s, 0, -300, "x", "y", "y_stack", z["ev_x"], "wide: y must fall before q sags")
    nmos(s, 0, -150, "ck", "y_stack", "vss", z["ev_ck"], "as M2")
    nmos(s, 300, -300, "rst", "y", "vss", z["rst_pull"], "0.5u beats M1 about three to one")

    s.text("clocked output stage", 600, -560)
    pmos(s, 700, -450, "y", "q", "vdd", z["out_p"], "1u: q drives up to six gates")
    nmos(s, 700, -300, "y", "q", "q_stack", z["out_y"], "small: limits the dip of a high q at the clock edge")
    nmos(s, 700, -150, "ck", "q_stack", "vss", z["out_ck"], "as M6, clock at the bottom keeps q_stack charged")

    wire(s, 300, -100, "y", 3)
    wire(s, 1000, -300, "y_stack", 1)
    wire(s, 1000, -100, "q_stack", 1)
    s.write("div_tspc_slave")
    return write_symbol("div_tspc_slave", SLAVE_PORTS)


def divider(z, slave_pins):
    s = new_sheet(DIVIDER_PORTS)
    s.text("n_2 is not decoded, every legal ratio has it set", -600, -200)

    def flop(name, x, y, master, q):
        s.inst("div_tspc_slave", name, x, y,
               {"vdd": "vdd", "vss": "vss", "ck": "ck", "rst": "rst", "x": master, "q": q}, slave_pins)

    s.text("local clock", 0, -560)
    inverter(s, 0, -450, "clk", "clk_b", z["ckin_p"], z["ckin_n"], L,
             "small: the only load on dco_out", "half of M1 for equal edges")
    inverter(s, 0, -150, "clk_b", "ck", z["ckdrv_p"], z["ckdrv_n"], L,
             "drives 13 clock gates with sharp edges", "half of M3, edges must stay sharp")
    s.text("reset", 400, -560)
    inverter(s, 400, -450, "rst_n", "rst", z["rst_p"], z["rst_n"], L,
             "drives four reset pull-downs, not timed", "as M5")

    s.text("ratio decode", 800, -560)
    pmos(s, 800, -450, "n_1", "div4_stack", "vdd", z["dec_p"], "static decode, minimum")
    pmos(s, 800, -300, "n_0", "div4", "div4_stack", z["dec_p"], "as M7")
    nmos(s, 800, -150, "n_1", "div4", "vss", z["dec_n"], "static decode, minimum")
    nmos(s, 1100, -150, "n_0", "div4", "vss", z["dec_n"], "as M9")
    inverter(s, 1400, -450, "n_1", "div45", z["dec_p"], z["dec_n"], L, "static decode, minimum", "as M11")

    # x2 = not(s1_n and (s2_n or s0_n))
    x = 1800
    s.text("bit 2 master", x, -560)
    pmos(s, x, -450, "s1_n", "x2_pull", "vdd", z["m_p"], "pull-up stacks are three deep")
    pmos(s, x + 300, -450, "s2_n", "x2_series", "vdd", z["m_p"], "1u: x2 must rise within a low phase at slow")
    pmos(s, x + 300, -300, "s0_n", "x2_pull", "x2_series", z["m_p"], "as M14")
    pmos(s, x, -300, "ck", "x2", "x2_pull", z["m_ck"], "clock next to x2 keeps stack charge off it")
    nmos(s, x, -150, "s1_n", "x2", "x2_stack", z["m_n"], "x may fall only after y has evaluated")
    nmos(s, x, 0, "s2_n", "x2_stack", "vss", z["m_n"], "as M17")
    nmos(s, x + 300, 0, "s0_n", "x2_stack", "vss", z["m_n"], "as M17")
    flop("xbit2", x + 200, 250, "x2", "s2")

    # x1 = not(s0 or (s2 and s1_n and div4))
    x = 2600
    s.text("bit 1 master", x, -560)
    pmos(s, x, -450, "s0", "x1_series", "vdd", z["m_p"], "as M13")
    pmos(s, x, -300, "s2", "x1_pull", "x1_series", z["m_p"], "as M13")
    pmos(s, x + 300, -300, "s1_n", "x1_pull", "x1_series", z["m_p"], "as M13")
    pmos(s, x + 600, -300, "div4", "x1_pull", "x1_series", z["m_p"], "as M13")
    pmos(s, x, -150, "ck", "x1", "x1_pull", z["m_ck"], "as M16")
    nmos(s, x + 300, 0, "s0", "x1", "vss", z["m_n"], "as M17")
    nmos(s, x, 0, "s2", "x1", "x1_stack_a", z["m_n"], "terminal count, three in series")
    nmos(s, x, 150, "s1_n", "x1_stack_a", "x1_stack_b", z["m_n"], "as M26")
    nmos(s, x, 300, "div4", "x1_stack_b", "vss", z["m_n"], "as M26")
    flop("xbit1", x + 300, 500, "x1", "s1_n")

    # x0 = not(s2_n or (s1_n and div45))
    x = 3600
    s.text("bit 0 master", x, -560)
    pmos(s, x, -450, "s2_n", "x0_series", "vdd", z["m_p"], "as M13")
    pmos(s, x, -300, "s1_n", "x0_pull", "x0_series", z["m_p"], "as M13")
    pmos(s, x + 300, -300, "div45", "x0_pull", "x0_series", z["m_p"], "as M13")
    pmos(s, x, -150, "ck", "x0", "x0_pull", z["m_ck"], "as M16")
    nmos(s, x + 300, 0, "s2_n", "x0", "vss", z["m_n"], "as M17")
    nmos(s, x, 0, "s1_n", "x0", "x0_stack", z["m_n"], "as M17")
    nmos(s, x, 150, "div45", "x0_stack", "vss", z["m_n"], "as M17")
    flop("xbit0", x + 300, 450, "x0", "s0_n")

    x = 4400
    s.text("toggle master for dith_clk", x, -560)
    pmos(s, x, -450, "toggle", "xt_pull", "vdd", z["m_p"], "as M13")
    pmos(s, x, -300, "ck", "xt", "xt_pull", z["m_ck"], "as M16")
    nmos(s, x, -150, "toggle", "xt", "vss", z["m_n"], "as M17")
    flop("xtoggle", x + 200, 150, "xt", "toggle")

    x = 5000
    s.text("static state and outputs", x, -560)
    inverter(s, x, -450, "s2", "s2_n", z["inv_p"], z["inv_n"], L, "feeds bits 2 and 0", "small, local fanout of four")
    inverter(s, x + 400, -450, "s0_n", "s0", z["inv_p"], z["inv_n"], L, "feeds bit 1", "small, local fanout of two")
    inverter(s, x, -50, "s2", "fb", z["drv_p"], z["drv_n"], L, "own driver keeps the pfd load off s2_n", "half the pmos")
    inverter(s, x + 400, -50, "toggle", "dith_clk", z["drv_p"], z["drv_n"], L,
             "drives the logic input buffer", "half the pmos")

    s.text("wire loads", 5800, -570)
    loads = [("clk_b", 5), ("ck", 60), ("rst", 60), ("div4", 30), ("div45", 30), ("div4_stack", 1),
             ("x2", 3), ("x2_pull", 1), ("x2_series", 1), ("x2_stack", 1),
             ("x1", 3), ("x1_pull", 1), ("x1_series", 1), ("x1_stack_a", 1), ("x1_stack_b", 1),
             ("x0", 3), ("x0_pull", 1), ("x0_series", 1), ("x0_stack", 1), ("xt", 3), ("xt_pull", 1),
             ("s2", 20), ("s1_n", 25), ("s0_n", 15), ("toggle", 8), ("s2_n", 20), ("s0", 10)]
    for k, (net, length) in enumerate(loads):
        wire(s, 5800 + 400 * (k % 4), -450 + 150 * (k // 4), net, length)
    s.write("divider")
    write_symbol("divider", DIVIDER_PORTS)


def outbuf():
    s = new_sheet(OUTBUF_PORTS)
    s.text("taper of 3, pmos twice the nmos: duty moved by under 0.3 % at every corner", -100, -600)
    stages = [("in", "stage_1", "0.4u", "0.8u", 1, 1, "small: this gate loads the ring"),
              ("stage_1", "stage_2", "1.2u", "2.4u", 1, 2, "three times stage 1"),
              ("stage_2", "stage_3", "3.6u", "7.2u", 2, 4, "three times stage 2"),
              ("stage_3", "out", "10.8u", "21.6u", 4, 8, "drives the 200 fF clock root")]
    for k, (a, y, wn, wp, ng_n, ng_p, why) in enumerate(stages):
        x = 400 * k
        s.mos("pmos", x, -450, y, a, "vdd", "vdd", wp, L, why, ng=ng_p)
        s.mos("nmos", x, -250, y, a, "vss", "vss", wn, L, f"half of M{2 * k + 1}, equal edges", ng=ng_n)
    for k, (net, length) in enumerate([("stage_1", 5), ("stage_2", 10), ("stage_3", 20)]):
        wire(s, 400 * k, 0, net, length)
    s.write("outbuf")
    write_symbol("outbuf", OUTBUF_PORTS)


if __name__ == "__main__":
    which = sys.argv[1:] or ["divider", "outbuf"]
    if "divider" in which:
        divider(SIZES, slave(SIZES))
    if "outbuf" in which:
        outbuf()
