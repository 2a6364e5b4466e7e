# ==============================================================================
# fet.py    multi-finger MOSFET with dummies and tap strip
# ==============================================================================

from dataclasses import dataclass, field

from avel import tech
from avel.draw import Drawing, contacts_column, contacts_row

R = tech.RULES

# ---- fixed pitches -----------------------------------------------------------

SD = 0.29                         # contacted source or drain between gates
END = 0.29                        # contacted diffusion beyond the outer gate
STACK_MARGIN = 0.06               # diffusion beyond the licon stack, each end
COLUMN_METAL = 0.26               # met1 and met2 stripe over a column
BUS = 0.26                        # height of the S, D and G busses
BUS_MIN_LENGTH = 0.40
TAP_HEIGHT = tech.snap(R["licon"] + 2 * R["tap_encl_licon_one"])
GRID_STEP = tech.GRID


@dataclass
class Fet:
    """What the fet primitive drew: the cell, its netlist and its geometry."""

    drawing: Drawing
    device: str
    w: float
    l: float
    nf: int
    dummies: bool
    ports: list
    spice: str
    columns: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    dummy_gates: list = field(default_factory=list)
    tap_box: tuple = ()
    gate_nets: list = field(default_factory=list)
    drain_nets: list = field(default_factory=list)

    @property
    def cell(self):
        return self.drawing.cell


def check_size(device, w, l, nf, kit=tech.KIT):
    tech.check_kit(kit)
    if device not in tech.DEVICES:
        raise tech.KitError(f"device '{device}' is not one of {', '.join(tech.DEVICES)}")
    limits = tech.DEVICES[device]
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise tech.KitError(f"finger count {nf!r} must be a whole number of at least 1")
    if w < limits["w_min"] - 1e-9:
        raise tech.KitError(f"{device}: W per finger {w} um is under the kit's minimum {limits['w_min']} um")
    if l < limits["l_min"] - 1e-9:
        raise tech.KitError(f"{device}: L {l} um is under the kit's minimum {limits['l_min']} um")
    if w > tech.W_MAX or l > tech.L_MAX:
        raise tech.KitError(f"{device}: W {w} um or L {l} um is over the kit's largest bin")
    if abs(tech.snap(w) - w) > 1e-9 or abs(tech.snap(l) - l) > 1e-9:
        raise tech.KitError(f"{device}: W {w} um and L {l} um must lie on the {tech.GRID} um grid")


def fet(name, device, w, l, nf=1, dummies=False, kit=tech.KIT, drawing=None,
        gate_nets=None, drain_nets=None, ports=None, labels=True):
    """Draw a MOSFET of nf fingers of width w and length l, ports D G S B.

    Even columns are sources and odd ones drains. Sources run down on met1 to
    the S bus, drains climb on met2 to the D bus above the gate bus, and the
    tap strip below carries B. Dummies are separate diffusion islands at both
    ends with gate, source and drain on B.

    gate_nets names the gate of every finger and drain_nets the net of every
    drain column, so that one row can hold several devices with a common
    source. Each gate net then gets its own met1 track and each drain net its
    own met3 track above the row.
    """
    check_size(device, w, l, nf, kit)
    spec = tech.DEVICES[device]
    ptype = spec["type"] == "p"
    d = drawing or Drawing(name)
    pitch = tech.snap(l + SD)
    drain_count = (nf + 1) // 2
    gate_nets = list(gate_nets or ["G"] * nf)
    drain_nets = list(drain_nets or ["D"] * drain_count)
    if len(gate_nets) != nf:
        raise tech.KitError(f"{len(gate_nets)} gate nets given for {nf} fingers")
    if len(drain_nets) != drain_count:
        raise tech.KitError(f"{len(drain_nets)} drain nets given for {drain_count} drain columns")
    gate_order = list(dict.fromkeys(gate_nets))
    drain_order = list(dict.fromkeys(drain_nets))
    clash = set(gate_order) & set(drain_order) | (set(gate_order + drain_order) & {"S", "B"})
    if clash:
        raise tech.KitError(f"net {', '.join(sorted(clash))} is named for two kinds of terminal")

    # ---- diffusion and fingers -------------------------------------------
    length = tech.snap(nf * l + (nf - 1) * SD + 2 * END)
    columns = [tech.snap(END - SD / 2 + i * pitch) for i in range(nf + 1)]
    columns[0] = tech.snap(END / 2)
    columns[nf] = tech.snap(length - END / 2)
    gates = [(tech.snap(END + i * pitch), tech.snap(END + i * pitch + l)) for i in range(nf)]
    d.box("diff", 0, 0, length, w)

    islands = [(0.0, length)]
    dummy_gates = []
    if dummies:
        island = tech.snap(2 * END + l)
        left = (tech.snap(-R["diff_space"] - island), tech.snap(-R["diff_space"]))
        right = (tech.snap(length + R["diff_space"]), tech.snap(length + R["diff_space"] + island))
        for x0, x1 in (left, right):
            d.box("diff", x0, 0, x1, w)
            dummy_gates.append((tech.snap(x0 + END), tech.snap(x0 + END + l)))
            islands.append((x0, x1))
    xmin = min(x0 for x0, _ in islands)
    xmax = max(x1 for _, x1 in islands)

    # ---- gate contacts above the diffusion ---------------------------------
    # poly contacts keep the p+ spacing for both types, so the two look alike
    con_y0 = tech.snap(w + R["polycon_space_pdiff"])
    con_y1 = tech.snap(con_y0 + R["licon"])
    con_y = (con_y0 + con_y1) / 2
    bar_y0 = tech.snap(con_y0 - R["poly_encl_licon"])
    bar_y1 = tech.snap(con_y1 + R["poly_encl_licon"])
    half = R["licon"] / 2
    poly_bottom = -R["poly_ext_diff"]
    for x0, x1 in gates:
        d.box("poly", x0, poly_bottom, x1, bar_y1)
    g_y0 = tech.snap(con_y0 - R["met1_encl_mcon"])
    g_y1 = tech.snap(con_y1 + R["met1_encl_mcon"])
    track_pitch = tech.snap(g_y1 - g_y0 + R["met1_space"])

    if len(gate_order) == 1:
        gate_centres = [tech.snap((a + b) / 2) for a, b in gates]
        bar_x0 = tech.snap(min(gate_centres[0] - half - R["poly_encl_licon_one"], gates[0][0]))
        bar_x1 = tech.snap(max(gate_centres[-1] + half + R["poly_encl_licon_one"], gates[-1][1]))
        d.box("poly", bar_x0, bar_y0, bar_x1, bar_y1)
        for x in gate_centres:
            d.square("licon", x, con_y, R["licon"])
            d.square("mcon", x, con_y, R["mcon"])
        li_x0 = tech.snap(gate_centres[0] - half - R["li_encl_licon_one"])
        li_x1 = tech.snap(gate_centres[-1] + half + R["li_encl_licon_one"])
        d.box("li", li_x0, con_y0, li_x1, con_y1)
        g_x0, g_x1 = li_x0, li_x1
        if g_x1 - g_x0 < BUS_MIN_LENGTH:
            mid = (g_x0 + g_x1) / 2
            g_x0, g_x1 = tech.snap(mid - BUS_MIN_LENGTH / 2), tech.snap(mid + BUS_MIN_LENGTH / 2)
        d.box("met1", g_x0, g_y0, g_x1, g_y1)
        gate_tracks = {gate_order[0]: (g_x0, g_y0, g_x1, g_y1)}
    else:
        bar_x0, bar_x1, gate_tracks = gate_runs(d, gates, gate_nets, gate_order, con_y0, con_y1,
                                                bar_y0, bar_y1, g_y0, g_y1, track_pitch)
    gates_top = max(box[3] for box in gate_tracks.values())
    npc_box = [tech.snap(con_y0 - R["npc_encl_polycon"]), tech.snap(con_y1 + R["npc_encl_polycon"])]

    # ---- source and drain columns ------------------------------------------
    stack_y0 = STACK_MARGIN
    stack_y1 = tech.snap(w - STACK_MARGIN)
    if stack_y1 - stack_y0 < R["licon"]:
        stack_y0 = tech.snap((w - R["licon"]) / 2)
        stack_y1 = tech.snap(stack_y0 + R["licon"])
    half_metal = COLUMN_METAL / 2

    def column(x):
        ys = contacts_column(d, "licon", x, stack_y0, stack_y1, R["licon"], R["licon_space"])
        top, bottom = ys[-1] + half, ys[0] - half
        d.box("li", x - half, bottom - R["li_encl_licon_one"], x + half, top + R["li_encl_licon_one"])
        return bottom, top

    s_reach = []
    d_reach = []
    drain_bottoms = []
    for index, x in enumerate(columns):
        bottom, top = column(x)
        mys = contacts_column(d, "mcon", x, bottom, top, R["mcon"], R["mcon_space"])
        m_lo = mys[0] - half - R["met1_encl_mcon_one"]
        m_hi = mys[-1] + half + R["met1_encl_mcon_one"]
        if index % 2 == 0:
            s_reach.append((x, m_lo, m_hi))
        else:
            vys = contacts_column(d, "via", x, bottom, top, R["via"], R["via_space"])
            m_lo = min(m_lo, vys[0] - R["via"] / 2 - R["met1_encl_via_one"])
            m_hi = max(m_hi, vys[-1] + R["via"] / 2 + R["met1_encl_via_one"])
            d.box("met1", x - half_metal, m_lo, x + half_metal, m_hi)
            d_reach.append((x, vys[0] - R["via"] / 2 - R["met2_encl_via_one"]))
            drain_bottoms.append(m_lo)

    # ---- source bus below ---------------------------------------------------
    s_y1 = tech.snap(min(drain_bottoms + [0.0]) - R["met1_space"])
    s_y0 = tech.snap(s_y1 - BUS)
    for x, m_lo, m_hi in s_reach:
        d.box("met1", x - half_metal, s_y0, x + half_metal, m_hi)
    s_x0, s_x1 = bus_span(s_reach[0][0], s_reach[-1][0])
    d.box("met1", s_x0, s_y0, s_x1, s_y1)

    # ---- drain bus above the gate tracks -------------------------------------
    d_y0 = tech.snap(max(gates_top, bar_y1) + R["met2_space"])
    if len(drain_order) == 1:
        d_y1 = tech.snap(d_y0 + BUS)
        for x, bottom in d_reach:
            d.box("met2", x - half_metal, bottom, x + half_metal, d_y1)
        d_x0, d_x1 = bus_span(d_reach[0][0], d_reach[-1][0])
        d.box("met2", d_x0, d_y0, d_x1, d_y1)
        drain_tracks = {drain_order[0]: ("met2", (d_x0, d_y0, d_x1, d_y1))}
    else:
        drain_tracks = drain_runs(d, d_reach, drain_nets, drain_order, d_y0)

    # ---- tap strip ----------------------------------------------------------
    b_y1 = tech.snap(s_y0 - R["met1_space"])
    tap_y1 = tech.snap(b_y1 + (TAP_HEIGHT - R["licon"]) / 2 - R["met1_encl_mcon"])
    tap_y1 = min(tap_y1, tech.snap(poly_bottom - R["poly_space_tap"]), tech.snap(-R["diff_space"]))
    tap_y0 = tech.snap(tap_y1 - TAP_HEIGHT)
    tap_x0 = xmin
    tap_x1 = xmax
    d.box("tap", tap_x0, tap_y0, tap_x1, tap_y1)
    tap_y = (tap_y0 + tap_y1) / 2
    inset = R["tap_encl_licon_one"]
    contacts_row(d, "licon", tap_x0 + inset, tap_x1 - inset, tap_y, R["licon"], R["licon_space"])
    li_tap = (tap_y - half, tap_y + half)
    d.box("li", tap_x0, li_tap[0], tap_x1, li_tap[1])
    mxs = contacts_row(d, "mcon", tap_x0 + inset, tap_x1 - inset, tap_y, R["mcon"], R["mcon_space"])
    b_x0 = tech.snap(mxs[0] - half - R["met1_encl_mcon_one"])
    b_x1 = tech.snap(mxs[-1] + half + R["met1_encl_mcon_one"])
    b_y0 = tech.snap(tap_y - half - R["met1_encl_mcon"])
    b_y1 = tech.snap(tap_y + half + R["met1_encl_mcon"])
    # a rail of one contact falls under the met1 area rule
    shortest = tech.snap_up(R["met1_area"] / (b_y1 - b_y0))
    if b_x1 - b_x0 < shortest:
        mid = (b_x0 + b_x1) / 2
        b_x0, b_x1 = tech.snap_down(mid - shortest / 2), tech.snap_up(mid + shortest / 2)
    b_rail = (b_x0, b_y0, b_x1, b_y1)
    d.box("met1", *b_rail)

    # ---- dummies: pads above, every terminal to the tap ---------------------
    for (x0, x1), (gx0, gx1) in zip(islands[1:], dummy_gates):
        centre = tech.snap((gx0 + gx1) / 2)
        pad_x0 = tech.snap(min(centre - half - R["poly_encl_licon_one"], gx0))
        pad_x1 = tech.snap(max(centre + half + R["poly_encl_licon_one"], gx1))
        d.box("poly", gx0, poly_bottom, gx1, bar_y1)
        d.box("poly", pad_x0, bar_y0, pad_x1, bar_y1)
        d.square("licon", centre, con_y, R["licon"])
        inner_x = tech.snap(x0 + END / 2)
        outer_x = tech.snap(x1 - END / 2)
        # both columns run down to the tap, and the outer one climbs to the pad
        for x in (inner_x, outer_x):
            _, top = column(x)
            reach = con_y1 if x == outer_x else top + R["li_encl_licon_one"]
            d.box("li", x - half, li_tap[0], x + half, reach)
        lo, hi = sorted((centre, outer_x))
        d.box("li", lo - half - R["li_encl_licon_one"], con_y0, hi + half + R["li_encl_licon_one"], con_y1)
        d.box("mark_dummy", x0, 0, x1, w)
        d.text("mark_dummy", "dummy B", (x0 + x1) / 2, w / 2)
    if dummies:
        d.box("mark_row", 0, 0, length, w)
        d.text("mark_row", "row B", length / 2, w / 2)

    npc_x0 = tech.snap(min(bar_x0, xmin) - R["npc_encl_polycon"])
    npc_x1 = tech.snap(max(bar_x1, xmax) + R["npc_encl_polycon"])
    d.box("npc", npc_x0, npc_box[0], npc_x1, npc_box[1])

    # ---- implants and wells -------------------------------------------------
    grow = R["implant_encl_diff"]
    diff_implant, tap_implant = ("psdm", "nsdm") if ptype else ("nsdm", "psdm")
    d.box(diff_implant, xmin - grow, -grow, xmax + grow, w + grow)
    d.box(tap_implant, tap_x0 - grow, tap_y0 - grow, tap_x1 + grow, tap_y1 + grow)
    lvt_box = None
    if spec["lvt"]:
        lvt_box = (xmin - R["lvtn_encl_gate"], -R["lvtn_encl_gate"], xmax + R["lvtn_encl_gate"], w + R["lvtn_encl_gate"])
        d.box("lvtn", *lvt_box)
    if ptype:
        edge = R["nwell_encl_pdiff"]
        well = [xmin - edge, tap_y0 - edge, xmax + edge, w + edge]
        if lvt_box:
            edge = R["nwell_encl_lvtn"]
            well = [min(well[0], lvt_box[0] - edge), well[1], max(well[2], lvt_box[2] + edge), max(well[3], lvt_box[3] + edge)]
        d.box("nwell", *well)

    # ---- ports --------------------------------------------------------------
    places = {net: ("met1", box) for net, box in gate_tracks.items()}
    places.update(drain_tracks)
    places["S"] = ("met1", (s_x0, s_y0, s_x1, s_y1))
    places["B"] = ("met1", b_rail)
    order = list(ports or drain_order + gate_order + ["S", "B"])
    if sorted(order) != sorted(places):
        raise tech.KitError(f"ports {' '.join(order)} are not the nets {' '.join(sorted(places))}")
    for port in order:
        metal, box = places[port]
        d.port(port, metal, *box, label=labels)

    spice = subcircuit(name, device, w, l, nf, dummies, gate_nets, drain_nets, order)
    return Fet(d, device, w, l, nf, dummies, order, spice, columns, gates, dummy_gates,
               (tap_x0, tap_y0, tap_x1, tap_y1), gate_nets, drain_nets)


def bus_span(first, last):
    """Ends of a bus over the column stripes at `first` and `last`, at least its shortest length."""
    x0 = tech.snap(first - COLUMN_METAL / 2)
    x1 = tech.snap(last + COLUMN_METAL / 2)
    return x0, max(x1, tech.snap(x0 + BUS_MIN_LENGTH))


# ---- several devices in one row ------------------------------------------------

def gate_runs(d, gates, gate_nets, gate_order, con_y0, con_y1, bar_y0, bar_y1, g_y0, g_y1, track_pitch):
    """Poly bars over each run of fingers with one gate net, and a met1 track per net.

    A run's li pad climbs as a strap under the tracks of other nets to reach its
    own, so tracks never cross on met1.
    """
    half = R["licon"] / 2
    con_y = (con_y0 + con_y1) / 2
    runs = []
    for index, net in enumerate(gate_nets):
        if runs and runs[-1][0] == net and runs[-1][2] == index - 1:
            runs[-1][2] = index
        else:
            runs.append([net, index, index])

    pad_width = max(R["licon"] + 2 * R["li_encl_licon_one"], R["li_area"] / R["licon"] + GRID_STEP)
    pads = []
    for net, first, last in runs:
        x0, x1 = gates[first][0], gates[last][1]
        if x1 - x0 < R["licon"] + 2 * R["poly_encl_licon_one"] - 1e-9:
            raise tech.KitError(f"gate run of {net} is {x1 - x0:.3f} um wide, too narrow for its contact")
        d.box("poly", x0, bar_y0, x1, bar_y1)
        xs = contacts_row(d, "licon", x0 + R["poly_encl_licon_one"], x1 - R["poly_encl_licon_one"],
                          con_y, R["licon"], R["licon_space"])
        centre = tech.snap((xs[0] + xs[-1]) / 2)
        pad_x0 = tech.snap(min(xs[0] - half - R["li_encl_licon_one"], centre - pad_width / 2))
        pad_x1 = tech.snap(max(xs[-1] + half + R["li_encl_licon_one"], centre + pad_width / 2))
        track = gate_order.index(net)
        mcon_y = con_y + track * track_pitch
        d.box("li", pad_x0, con_y0, pad_x1, con_y1)
        if track:
            d.box("li", centre - half, con_y0, centre + half, mcon_y + half)
        d.square("mcon", centre, mcon_y, R["mcon"])
        pads.append((pad_x0, pad_x1))

    x0 = tech.snap(min(pad[0] for pad in pads))
    x1 = tech.snap(max(pad[1] for pad in pads))
    tracks = {}
    for track, net in enumerate(gate_order):
        box = (x0, tech.snap(g_y0 + track * track_pitch), x1, tech.snap(g_y1 + track * track_pitch))
        d.box("met1", *box)
        tracks[net] = box
    return gates[0][0], gates[-1][1], tracks


def drain_runs(d, reach, drain_nets, drain_order, base):
    """met2 drain columns up to a met3 track per drain net."""
    height = tech.snap(R["via2"] + 2 * R["met3_encl_via2"])
    pitch = tech.snap(height + R["met3_space"])
    pad_x = R["via2"] / 2 + R["met2_encl_via2"]
    pad_y = R["via2"] / 2 + R["met2_encl_via2_one"]
    half_metal = COLUMN_METAL / 2
    x0 = tech.snap(reach[0][0] - half_metal - R["met3_encl_via2"])
    x1 = tech.snap(reach[-1][0] + half_metal + R["met3_encl_via2"])
    if x1 - x0 < R["met3_area"] / height:
        mid = (x0 + x1) / 2
        x0, x1 = tech.snap(mid - R["met3_area"] / height / 2 - GRID_STEP), tech.snap(mid + R["met3_area"] / height / 2 + GRID_STEP)
    tracks = {}
    for track, net in enumerate(drain_order):
        y0 = tech.snap(base + track * pitch)
        d.box("met3", x0, y0, x1, y0 + height)
        tracks[net] = ("met3", (x0, y0, x1, tech.snap(y0 + height)))
    for (x, bottom), net in zip(reach, drain_nets):
        _, (_, y0, _, y1) = tracks[net]
        y = tech.snap((y0 + y1) / 2)
        d.box("met2", x - half_metal, bottom, x + half_metal, y)
        d.box("met2", x - pad_x, y - pad_y, x + pad_x, y + pad_y)
        d.square("via2", x, y, R["via2"])
    return tracks


def device_lines(prefix, device, w, l, nf, dummies, d="D", g="G", s="S", b="B", gate_nets=None, drain_nets=None):
    model = tech.model_name(device)
    lines = []
    for index in range(nf):
        gate = gate_nets[index] if gate_nets else g
        drain = drain_nets[index // 2] if drain_nets else d
        first, second = (s, drain) if index % 2 == 0 else (drain, s)
        lines.append(f"X{prefix}{index + 1} {second} {gate} {first} {b} {model} W={w:g} L={l:g}")
    if dummies:
        for index in range(2):
            lines.append(f"X{prefix}DUMMY{index + 1} {b} {b} {b} {b} {model} W={w:g} L={l:g}")
    return lines


def subcircuit(name, device, w, l, nf, dummies, gate_nets=None, drain_nets=None, ports=("D", "G", "S", "B")):
    body = "\n".join(device_lines("M", device, w, l, nf, dummies, gate_nets=gate_nets, drain_nets=drain_nets))
    return f".subckt {name} {' '.join(ports)}\n{body}\n.ends {name}\n"
