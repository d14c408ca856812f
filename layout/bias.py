"""Bias layout"""

from kit import write_leaf, LY, snap
from rows import Cap, Res, Row, Tap, interdigit, line_up, single, stack


# ---------------------------------------------------------------------------
# bias

PORTS = ["ibias", "vcmi", "iota", "icmfb", "idac", "vdd", "vss"]


def expand(pairs):
    return "".join(c * 2 for c in pairs)


def draw_bias():
    cell = LY.create_cell("bias")

    # reference pair's sinks, the vcmi buffer and all resistors
    # One finger a diffusion with tie columns between, because a 48 um finger
    # would otherwise reach more than 15 um from the nearest tap (latch-up rule).
    sinks = [single("n", 48, 16, 1, "gm_b", drain, "vss") for drain in ("gm_b", "gm_a", "gm_a", "gm_b")]
    follower = [
        single("n", 4, 1, 1, "ncascode", "dac_gate", "dac_cas", lvt=True),
        single("n", 2, 1, 1, "follow", "follow", "reference", lvt=True),
        single("n", 5, 1, 8, "follow", "shunt", "vcmi", lvt=True),
    ]
    shunt = [
        single("n", 4, 0.5, 2, "shunt", "vcmi", "vss"),
        single("n", 1.05, 0.5, 1, "shuntref", "shuntref", "vss"),
    ]
    chain = [("ztc", "tap1"), ("tap1", "tap2"), ("tap2", "tap3")]
    chain += [(a, b) for a, b in zip(["tap3", "step1", "step2", "step3", "step4", "gm_step"],
                                      ["step1", "step2", "step3", "step4", "gm_step", "reference"])]
    chain += [("reference", "tap5"), ("tap5", "tap6"), ("tap6", "tap7"), ("tap7", "vss")]
    resistors = [Res(0.69, 45.6, "ibias", "pgate"), Res(0.69, 45.6, "ncascode", "nref_tap"),
                 Res(0.69, 45.6, "nref_tap", "ngate")]
    resistors += [Res(0.69, 7.6 if a.startswith("step") or a == "tap3" or a == "gm_step" else 45.6, a, b)
                  for a, b in chain]
    resistors += [Res(0.69, 20, "shunt", "shuntref")]
    sink_items = []
    for k, sink in enumerate(sinks):
        sink_items += [(sink, 0.6), (Tap(), 0.6 if k < 3 else 1.5)]
    items = line_up(sink_items + [(r, 1.11) for r in resistors[:-1]] + [(resistors[-1], 1.5)]
                    + [(d, 1.0) for d in follower] + [(d, 1.0) for d in shunt])
    x_res = items[len(sink_items)][0]
    items.append((snap((items[0][0] + x_res) / 2 - 22.14), Cap(44, 44, "vcmi", "vss")))
    items.append((snap(x_res + 6.0), Cap(15.8, 15.8, "follow", "vss")))
    row_n1 = Row("n", items, head="t")

    # idac mirror pair and the NMOS references
    pair = interdigit("ABBA", {"A": ("gm_a", "gm_a"), "B": ("gm_a", "dac_cas")}, "vss", "n", 10.5, 16)
    mirror = interdigit("BBAABB", {"A": ("ngate", "nref_mid"), "B": ("ngate", "iota_mid")}, "vss", "n", 5, 4)
    row_n2 = Row("n", line_up([
        (pair, 1.5), (mirror, 1.2),
        single("n", 5, 8, 1, "ztc", "ztc", "vss"),
        single("n", 5, 1, 2, "ncascode", "ngate", "nref_mid"),
        single("n", 5, 1, 4, "ncascode", "iota", "iota_mid"),
    ]), head="t")

    # PMOS mirrors on pgate, interdigitated in two arrays
    bank = {"A": ("pgate", "ref_mid"), "B": ("pgate", "ztc_mid"), "C": ("pgate", "cmfb_mid"),
            "D": ("pgate", "nfeed_mid"), "R": ("pgate", "replica_mid")}
    array_a = interdigit("D" + expand("ABDABACBABDBA") + "R", bank, "vdd", "p", 4, 4, lvt=True)
    bank = {"E": ("pgate", "shuntref_mid"), "F": ("pgate", "follow_mid")}
    array_b = interdigit("E" + expand("FFFEFFFFEFFF"), bank, "vdd", "p", 4, 4, lvt=True)
    row_p1 = Row("p", line_up([array_a]), head="b")
    row_p2 = Row("p", line_up([(array_b, 1.5), single("p", 8, 2, 6, "iota", "gm_tail", "vdd", lvt=True)]), head="b")

    # cascodes on ibias
    cascodes = [(10, "pgate", "ref_mid"), (10, "ztc", "ztc_mid"), (2, "icmfb", "cmfb_mid"),
                (5, "ncascode", "nfeed_mid"), (1, "follow", "replica_mid"), (20, "shunt", "follow_mid"),
                (5, "shuntref", "shuntref_mid"), (3, "dac_gate", "diode_mid"), (3, "idac", "dac_mid")]
    row_p3 = Row("p", line_up([single("p", 4, 1, n, "ibias", d, s, lvt=True) for n, d, s in cascodes]), head="b")

    # replica input pair and the idac PMOS mirror
    replica = interdigit("ABBAABBAABBA", {"A": ("reference", "gm_a"), "B": ("gm_step", "gm_b")},
                         "gm_tail", "p", 16, 4, lvt=True)
    dac = interdigit("ABBA", {"A": ("dac_gate", "diode_mid"), "B": ("dac_gate", "dac_mid")},
                     "vdd", "p", 12, 8, lvt=True)
    row_p4 = Row("p", line_up([(replica, 1.5), dac]), head="b")

    rows = [row_n1, row_n2, row_p1, row_p2, row_p3, row_p4]
    width, height = stack(cell, rows, ports=PORTS, name="bias")
    return cell, width, height


if __name__ == "__main__":
    write_leaf("bias", lambda: draw_bias()[0])
