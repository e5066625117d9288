"""int_core layout (cells/int_core.spice), drawn with klayout.db: writes build/layout/int_core.gds.

Floorplan, bottom to top, every block left-aligned beside one routing spine (a met3 line a net):
  res     res_high_po_0p35 segments in series (rp, rn 8 x 121.25 um; rcn, rcp 2 segments each)
  NMOS    p+ guard ring (VSS): CMFB gates, inverters, CM keeper, cascodes, 5 rows of 8/16 sinks
  PMOS    n-well and n+ guard ring (VDD): 3 rows of 8/8 units, cascodes, CMFB gates, keeper mirrors
  foll    keeper followers, each in its own n-well (body on source)
  pair    lvt input pair ABBA / BAAB in its TAIL well, INN switches beside it, INN on a
          short local met3 line between VSS lines
  caps    beside the pair: Cs P|N side by side over Cc P|N side by side (MIM, met4 wires)
  bleed   right of the caps: CMFB to VBN, res_high_po_0p35, 12 upright segments in series
Wiring: each row has a gate channel below it (li stubs, met2 tracks) and a source/drain channel
above it (met1 strips, met2 tracks); met2 tracks run left to the spine.
"""
import os
import klayout.db as db

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("int_core")
LAY = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
           npc=(95, 20), nsdm=(93, 44), psdm=(94, 20), lvtn=(125, 44), li=(67, 20),
           mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20),
           via3=(70, 44), m4=(71, 20), capm=(89, 44), rpm=(86, 20), polyres=(66, 13),
           m3pin=(70, 16), m3txt=(70, 5))
L = {k: ly.layer(*v) for k, v in LAY.items()}


def g(v):  # um to dbu on the 5 nm grid
    return int(round(v * 200)) * 5


def box(lay, x1, y1, x2, y2):
    top.shapes(L[lay]).insert(db.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def cut(lay, cx, cy, s):  # one square cut centred on (cx, cy)
    box(lay, cx - s / 2, cy - s / 2, cx + s / 2, cy + s / 2)


def cuts(lay, x1, y1, x2, y2, s, p):  # array of cuts of size s, pitch p, centred in the box
    nx, ny = max(1, int((x2 - x1 - s) / p + 1e-6) + 1), max(1, int((y2 - y1 - s) / p + 1e-6) + 1)
    ox, oy = (x1 + x2 - (nx - 1) * p) / 2, (y1 + y2 - (ny - 1) * p) / 2
    for i in range(nx):
        for j in range(ny):
            cut(lay, ox + i * p, oy + j * p, s)


def via1(x, y):  # met1 pad + via1 (met2 is the track)
    box("m1", x - 0.15, y - 0.17, x + 0.15, y + 0.17)
    cut("via1", x, y, 0.15)


def via2(x, y):
    cut("via2", x, y, 0.2)


TP = 0.8            # met2 track pitch
COL, HEAD = 0.29, 0.33  # contact column between gates; poly head for a licon


class Strip:
    """One diffusion of fingers: fins = [(L, gate net)], nets = diffusion nets (one more).
    tap: net of a tap column at each end (n+ in a separate well, p+ on the substrate)."""

    def __init__(s, typ, W, fins, nets, lvt=False, well=None, tap=None):
        assert len(nets) == len(fins) + 1
        s.typ, s.W, s.fins, s.nets, s.lvt, s.well, s.tap = typ, W, fins, nets, lvt, well, tap
        grp = [i for i in range(len(fins))]  # group index: consecutive fingers on one gate share a bar
        for i in range(1, len(fins)):
            grp[i] = grp[i - 1] if fins[i][1] == fins[i - 1][1] else i
        s.grp = grp
        single = [grp.count(grp[i]) == 1 for i in range(len(fins))]
        ext = [(max(HEAD, Lf) - Lf) / 2 if single[i] else 0 for i, (Lf, _) in enumerate(fins)]
        x = 0.0
        s.taps = []
        if tap:
            s.taps.append(x)
            x += 0.41 + 0.4
        s.dx0 = x
        s.cols, s.gx = [], []
        for i, net in enumerate(nets):
            c = COL
            if 0 < i < len(nets) - 1 and fins[i - 1][1] != fins[i][1]:
                c = max(COL, 0.21 + ext[i - 1] + ext[i])  # heads of different gates 0.21 apart
            s.cols.append((x, x + c, net))
            x += c
            if i < len(fins):
                s.gx.append(x)
                x += fins[i][0]
        s.dx1 = x
        if tap:
            s.taps.append(x + 0.4)
            x += 0.4 + 0.41
        s.w = x
        s.ext = ext

    def gate_nets(s):
        return [f[1] for f in s.fins]

    def sd_nets(s):
        return s.nets + ([s.tap] if s.tap else [])

    def draw(s, x0, y0, trk):
        W, n = s.W, s.typ == "n"
        imp, timp = ("nsdm", "psdm") if n else ("psdm", "nsdm")
        box("diff", x0 + s.dx0, y0, x0 + s.dx1, y0 + W)
        lo = x0 + s.dx0 - (0.2 if s.tap else 0.125)
        hi = x0 + s.dx1 + (0.2 if s.tap else 0.125)
        box(imp, lo, y0 - 0.125, hi, y0 + W + 0.125)
        if s.lvt:
            box("lvtn", x0 + s.dx0 - 0.2, y0 - 0.2, x0 + s.dx1 + 0.2, y0 + W + 0.2)
        if s.well:  # its own n-well, enclosing diffusion and taps
            box("nwell", x0 - 0.4, y0 - 0.4, x0 + s.w + 0.4, y0 + W + 0.4)
        for tx in s.taps:  # tap column: contacts and a met1 strip to its track
            box("tap", x0 + tx, y0, x0 + tx + 0.41, y0 + W)
            if tx == 0:
                box(timp, x0 - 0.125, y0 - 0.125, lo, y0 + W + 0.125)
            else:
                box(timp, hi, y0 - 0.125, x0 + tx + 0.535, y0 + W + 0.125)
            s._column(x0 + tx + 0.205, y0, W, trk["s"][s.tap], 0.12)
        for (c0, c1, net) in s.cols:  # source/drain columns
            s._column(x0 + (c0 + c1) / 2, y0, W, trk["s"][net], 0.08)
        # gates: poly over the diffusion, a head below it, li stub to the gate track
        box("npc", x0 + s.gx[0] - 0.3, y0 - 0.52, x0 + s.gx[-1] + s.fins[-1][0] + 0.3, y0 - 0.15)
        done = set()
        for i, (Lf, net) in enumerate(s.fins):
            gx = x0 + s.gx[i]
            box("poly", gx, y0 - 0.5, gx + Lf, y0 + W + 0.13)
            gi = s.grp[i]
            if gi in done:
                continue
            done.add(gi)
            last = max(j for j in range(len(s.fins)) if s.grp[j] == gi)
            bx0, bx1 = gx - s.ext[i], x0 + s.gx[last] + s.fins[last][0] + s.ext[i]
            box("poly", bx0, y0 - 0.5, bx1, y0 - 0.17)
            if min(s.fins[j][0] for j in range(i, last + 1)) >= 0.5:
                xs = [x0 + s.gx[j] + s.fins[j][0] / 2 for j in range(i, last + 1)]
            else:
                xs = [(bx0 + bx1) / 2]
            ty = trk["g"][net]
            for cx in xs:
                cut("licon", cx, y0 - 0.335, 0.17)
                box("li", cx - 0.085, ty - 0.165, cx + 0.085, y0 - 0.17)
                cut("mcon", cx, ty, 0.17)
                via1(cx, ty)
                s.pins.append(("g", net, cx))

    def _column(s, cx, y0, W, ty, m):
        span = W - 2 * m
        nl = max(1, int((span - 0.17) / 0.34 + 1e-6) + 1)
        ly0 = y0 + (W - ((nl - 1) * 0.34 + 0.17)) / 2
        ly1 = ly0 + (nl - 1) * 0.34 + 0.17
        for k in range(nl):
            cut("licon", cx, ly0 + 0.085 + k * 0.34, 0.17)
        box("li", cx - 0.085, ly0 - 0.08, cx + 0.085, ly1 + 0.08)
        nm = max(1, int((ly1 - ly0 - 0.17) / 0.36 + 1e-6) + 1)
        my0 = (ly0 + ly1 - (nm - 1) * 0.36) / 2
        for k in range(nm):
            cut("mcon", cx, my0 + k * 0.36, 0.17)
        box("m1", cx - 0.13, my0 - 0.145, cx + 0.13, ty + 0.17)
        cut("via1", cx, ty, 0.15)
        s.pins.append(("s", None, cx))


class Row:
    """Strips side by side on one diffusion baseline; tracks: gate channel below, S/D above.
    gorder / sorder put nets first in that order (a net may repeat: a shield); full: nets whose
    tracks run to the row's right end."""

    def __init__(s, strips, gaps=None, gorder=(), sorder=(), full=()):
        s.strips, s.full = strips, full
        gaps = gaps or [1.5] * len(strips)
        s.xs, x = [], 0.0
        for st, gp in zip(strips, gaps):
            s.xs.append(x)
            x += st.w + gp
        s.w = x - gaps[-1]
        s.W = max(st.W for st in strips)
        gn = list(gorder) + [n for st in strips for n in st.gate_nets()]
        sn = list(sorder) + [n for st in strips for n in st.sd_nets()]
        s.g = list(gorder) + [n for n in dict.fromkeys(gn) if n not in gorder]
        s.s = list(sorder) + [n for n in dict.fromkeys(sn) if n not in sorder]
        s.gd = 1.0 + TP * (len(s.g) - 1) + 0.8   # gate channel depth below the diffusion
        s.sh = 0.9 + TP * (len(s.s) - 1) + 0.8   # S/D channel height above the tallest strip
        s.h = s.gd + s.W + s.sh

    def place(s, x0, ybot):
        s.x0, s.y0 = x0, ybot + s.gd
        s.ty = {"g": {}, "s": {}}
        s.tracks = []  # (net, y)
        for k, n in enumerate(s.g):
            y = s.y0 - 1.0 - TP * k
            s.ty["g"].setdefault(n, y)
            s.tracks.append((n, y))
        for k, n in enumerate(s.s):
            y = s.y0 + s.W + 0.9 + TP * k
            s.ty["s"].setdefault(n, y)
            s.tracks.append((n, y))
        s.top, s.bot = s.y0 + s.W + s.sh, ybot

    def draw(s):
        s.pinx = {}
        for st, x in zip(s.strips, s.xs):
            st.pins = []
            st.draw(s.x0 + x, s.y0, s.ty)
            k = 0
            for ch, net, cx in st.pins:  # S/D pins come in column order: taps first, then columns
                if ch == "s":
                    nets = ([st.tap] * len(st.taps)) + st.nets
                    net = nets[k]
                    k += 1
                s.pinx.setdefault((ch, net), []).append(cx)


# ---------------------------------------------------------------- the devices, row by row
def nu(W, L, fins, nets, **kw):
    return Strip("n", W, [(L, f) for f in fins], nets, **kw)


def pu(W, L, fins, nets, **kw):
    return Strip("p", W, [(L, f) for f in fins], nets, **kw)


def units(typ, L, seq, src):
    """Unit mirror row: seq of (drain, gate1, gate2) for two fingers on one drain, or
    (drain, gate) for one finger at the row's end; sources between (8 um fingers)."""
    fins, nets = [], [src]
    for d in seq:
        if len(d) == 3:
            fins += [(L, d[1]), (L, d[2])]
            nets += [d[0], src]
        else:
            fins += [(L, d[1])]
            nets += [d[0]]
    return Strip(typ, 8, fins, nets)


b, c = "IB", "CMFB"  # NMOS sink gates: VBN (= IB) fixed, CMFB controlled
P_, N_ = "FP", "FN"
# NMOS 8/16 sinks, FP and FN units interleaved over five rows (12 VBN + 13 CMFB a side)
NU = [units("n", 16, r, "VSS") for r in [
    [(P_, b, b), (N_, b, b), (P_, c, c), (N_, c, c), (P_, b, b), ("BP", b)],
    [(N_, b, b), (P_, c, c), (N_, c, c), (P_, b, b), (N_, c, c), (P_, c)],
    [(P_, c, c), (N_, b, b), ("NCP", b, b), (P_, b, b), (N_, c, c), ("IB", b)],  # IB diode: VBN
    [(N_, c, c), (P_, b, b), (N_, c, c), (P_, c, c), (N_, b, b), (N_, c)],
    [(P_, c, c), (N_, b, b), (P_, b, b), (N_, b, b), (P_, c, c), ("BP", b)]]]
# PMOS 8/8 units on VBP (= BP): tail 15 pairs, sources 5 + 5, BP diode 1, NCN 1
T_, K, Q = "TAIL", "PKP", "PKN"
PU = [units("p", 8, [(d, "BP", "BP") for d in r], "VDD") for r in [
    [T_, K, Q, T_, T_, T_, Q, K, T_],
    [K, T_, Q, T_, "BP", T_, Q, T_, K],
    [T_, T_, Q, T_, "NCN", T_, K, T_, T_]]]


def casc(typ, src, out, gate):  # 80/2 cascode as 10 fingers of 8
    return Strip(typ, 8, [(2, gate)] * 10, [src, out] * 5 + [src])


rows = {}
# NMOS group
rows["ns1"] = Row([  # CMFB transmission gates, NMOS halves (2/0.15)
    nu(2, 0.15, ["CMB", "CMA", "CMA", "CMB"], ["OUTP", "SPT", "VCMR", "SNT", "OUTN"]),
    nu(2, 0.15, ["CMA", "CMB", "CMB", "CMA"], ["IB", "SPB", "CMFB", "SNB", "IB"])])
rows["ns2"] = Row([
    nu(1, 0.15, ["CMA", "CMB"], ["CMAB", "VSS", "CMBB"]),      # CMFB clock inverters
    nu(1, 0.15, ["ONA", "ONB"], ["ENBA", "VSS", "ENBB"]),      # switch-dummy inverters
    nu(1, 0.15, ["ITN"], ["ENBI", "VSS"]),
    nu(2, 2, ["SR", "M"], ["CMFB", "T", "D1"]),                # keeper pair
    nu(2, 16, ["IB"], ["PB", "VSS"]),                          # keeper bias, quarter unit
    nu(0.5, 20, ["IB"], ["T", "VSS"])])                        # keeper tail
rows["nc"] = Row([casc("n", "FP", "OUTP", "NCN"), casc("n", "FN", "OUTN", "NCN"),
                  Strip("n", 8, [(2, "NCN")] * 2, ["NRS", "NCN", "NRS"])])  # replica 16/2
for i, st in enumerate(NU):
    rows["nu%d" % i] = Row([st])
# PMOS group
for i, st in enumerate(PU):
    rows["pu%d" % i] = Row([st])
rows["pc"] = Row([casc("p", "PKP", "OUTP", "NCP"), casc("p", "PKN", "OUTN", "NCP"),
                  Strip("p", 8, [(2, "NCP")] * 2, ["PRS", "NCP", "PRS"])])  # replica 16/2
rows["ps1"] = Row([  # CMFB transmission gates, PMOS halves (4/0.15)
    pu(4, 0.15, ["CMBB", "CMAB", "CMAB", "CMBB"], ["OUTP", "SPT", "VCMR", "SNT", "OUTN"]),
    pu(4, 0.15, ["CMAB", "CMBB", "CMBB", "CMAB"], ["IB", "SPB", "CMFB", "SNB", "IB"])])
rows["ps2"] = Row([
    pu(2, 0.15, ["CMA", "CMB"], ["CMAB", "VDD", "CMBB"]),
    pu(2, 0.15, ["ONA", "ONB"], ["ENBA", "VDD", "ENBB"]),
    pu(2, 0.15, ["ITN"], ["ENBI", "VDD"]),
    pu(2, 8, ["PB", "PB"], ["SP", "VDD", "SN"]),               # keeper follower sources
    pu(2, 8, ["PB"], ["VDD", "SR"]),
    pu(1, 8, ["PB"], ["PB", "VDD"]),                           # keeper PMOS diode
    pu(1, 4, ["D1", "D1"], ["D1", "VDD", "CMFB"])])            # keeper mirror
# keeper followers (lvt 20/0.5, body on source): each its own well
rows["f"] = Row([Strip("p", 10, [(0.5, gn)] * 2, [s_, "VSS", s_], lvt=True, well=s_, tap=s_)
                 for s_, gn in [("SP", "OUTP"), ("SN", "OUTN"), ("SR", "VCM")]], gaps=[3, 3, 3])
# input pair (lvt 80/3 a device, two fingers of 40 each): ABBA over BAAB, A = INP (drain FN).
# One letter a finger's gate; the two fingers of a device share the drain between them.


def pair(gates):
    fins, nets = [], ["TAIL"]
    for k, a in enumerate(gates):
        fins.append((3, "INP" if a == "A" else "INN"))
        nets.append(("FN" if gates[k - k % 2] == "A" else "FP") if k % 2 == 0 else "TAIL")
    return Strip("p", 40, fins, nets, lvt=True, well="TAIL", tap="TAIL")


SHG = ["VSS", "INN", "VSS", "INP"]  # INN track between VSS tracks
rows["i1"] = Row([pair("AABBBBAA"),
                  Strip("n", 10, [(0.15, "ONA"), (0.15, "ONB")], ["TA", "INN", "TB"], tap="VSS"),  # bank switches
                  nu(5, 0.15, ["ENBA"], ["INN", "INN"]), nu(5, 0.15, ["ENBB"], ["INN", "INN"])],   # their dummies
                 gaps=[6, 1.5, 1.5, 1.5], gorder=SHG, sorder=["TAIL", "FN", "FP", "VSS", "INN", "VSS"],
                 full=("VSS",))
rows["i2"] = Row([pair("BBAAAABB"),
                  Strip("n", 1, [(0.15, "ITN")], ["TI", "INN"], tap="VSS"),  # injector switch
                  nu(0.5, 0.15, ["ENBI"], ["INN", "INN"])],                    # its dummy
                 gaps=[6, 1.5, 1.5], gorder=SHG, sorder=["TAIL", "FN", "FP", "VSS", "INN", "VSS"],
                 full=("VSS",))

ORDER = ["ns1", "ns2", "nc"] + ["nu%d" % i for i in range(5)] + \
        ["pu%d" % i for i in range(3)] + ["pc", "ps1", "ps2", "f", "i1", "i2"]
GROUP = {"n": ORDER[:8], "p": ORDER[8:14]}

# ---------------------------------------------------------------- resistors and capacitors
# segments (net at the left end of the first, lengths); all terminals at the left end
RES = [("SP", [121.25] * 8, "M"), ("SN", [121.25] * 8, "M"),   # keeper pair, 970 um each
       ("NRS", [36.5, 36.5], "VSS"), ("VDD", [42.5, 42.5], "PRS")]  # rcn 73 um, rcp 85 um
RP = 1.6  # segment pitch
CAPS = [("SPT", "SPB"), ("SNT", "SNB"), ("OUTP", "CMFB"), ("OUTN", "CMFB")]  # MIM top, bottom

# ---------------------------------------------------------------- spine: one met3 line a net
PORTS = "INP INN OUTP OUTN TA TB TI VCM VCMR IB ONA ONB ITN CMA CMB VDD VSS".split()
places = {}
for k, r in rows.items():
    for n in r.g:
        places.setdefault(n, set()).add((k, "g"))
    for n in r.s:
        places.setdefault(n, set()).add((k, "s"))
for i, (a, segs, z) in enumerate(RES):
    places.setdefault(a, set()).add(("res", i, 0))
    places.setdefault(z, set()).add(("res", i, 1))
for i, (t, bt) in enumerate(CAPS):
    places.setdefault(t, set()).add(("cap", i, 0))
    places.setdefault(bt, set()).add(("cap", i, 1))
places["VSS"].add("ring")
places["VDD"].add("ring")
# spine order: clocks and switch controls between VDD and VSS, then the switched CMFB plates,
# then the analog nets; OUTP and OUTN either side of CMFB (their coupling to it adds to Cc alike)
SORDER = ("VDD CMA CMAB CMB CMBB ONA ENBA ONB ENBB ITN ENBI VSS SPT SPB SNT SNB VCMR BP OUTP CMFB "
          "OUTN VCM SP SN SR M D1 PB T FP FN TAIL PKP PKN NCN NCP NRS PRS IB INP TA TB TI").split()
SPINE = [n for n in sorted(places, key=lambda n: (SORDER.index(n) if n in SORDER else 99, n))
         if n != "INN" and (len(places[n]) > 1 or n in PORTS)]
SP0, SPP = 0.6, 0.8
SX = {n: SP0 + i * SPP for i, n in enumerate(SPINE)}
X0 = SP0 + len(SPINE) * SPP + 3.0  # left edge of every block
conn = {n: [] for n in SPINE}       # y of each spine connection


def hwire(net, y, x):  # met2 from the spine line of net to x, via2 on the spine
    sx = SX[net]
    box("m2", sx - 0.2, y - 0.16, x + 0.2, y + 0.16)
    via2(sx, y)
    conn[net].append(y)


# ---------------------------------------------------------------- stack the blocks
y = 0.0
# resistors: horizontal segments, joined at alternate ends by li; rpm/psdm/npc over the stack
ry0 = y + 1.5
k = 0
for (a, segs, z) in RES:
    for j, ln in enumerate(segs):
        yc = ry0 + k * RP
        x1 = X0 + 2.08 + ln + 2.08
        box("poly", X0, yc - 0.175, x1, yc + 0.175)
        box("polyres", X0 + 2.08, yc - 0.175, x1 - 2.08, yc + 0.175)
        for xa in (X0, x1 - 2.16):  # end contacts: 0.19 x 2.0 licon, li, mcons, met1
            box("licon", xa + 0.08, yc - 0.095, xa + 2.08, yc + 0.095)
            box("li", xa, yc - 0.175, xa + 2.16, yc + 0.175)
            cuts("mcon", xa + 0.08, yc - 0.085, xa + 2.08, yc + 0.085, 0.17, 0.36)
            box("m1", xa + 0.02, yc - 0.125, xa + 2.14, yc + 0.125)
        if j + 1 < len(segs):  # join to the next segment at this one's far end
            xe = x1 - 2.16 if j % 2 == 0 else X0
            box("li", xe, yc, xe + 2.16, yc + RP)
        for end, net in ((0, a), (len(segs) - 1, z)):
            if j == end:
                box("m1", X0 + 0.1, yc - 0.17, X0 + 0.6, yc + 0.17)
                cut("via1", X0 + 0.35, yc, 0.15)
                hwire(net, yc, X0 + 0.35)
        k += 1
rtop = ry0 + (k - 1) * RP
xr = X0 + 4.16 + max(max(s) for _, s, _ in RES)
box("rpm", X0 - 0.46, ry0 - 0.175 - 0.2, xr + 0.46, rtop + 0.175 + 0.2)
box("psdm", X0 - 0.11, ry0 - 0.285, xr + 0.11, rtop + 0.285)
box("npc", X0 - 0.095, ry0 - 0.27, xr + 0.095, rtop + 0.27)
y = rtop + 4.0


def ring(x1, y1, x2, y2, typ, net, bars=()):
    """Guard ring of tap (p+ on the substrate, n+ in the well), li and met1 over it, and a met2
    stub from its lower-left corner to the spine."""
    imp = "psdm" if typ == "p" else "nsdm"
    for (a, b_, c_, d, v) in [(x1, y1, x2, y1 + 0.5, 0), (x1, y2 - 0.5, x2, y2, 0),
                              (x1, y1, x1 + 0.5, y2, 1), (x2 - 0.5, y1, x2, y2, 1)]:
        box("tap", a, b_, c_, d)
        box("li", a, b_, c_, d)
        box("m1", a, b_, c_, d)
        for cl in ("licon", "mcon"):  # the sides' cuts stop short of the corners
            cuts(cl, a + 0.05, b_ + 0.05 + 0.6 * v, c_ - 0.05, d - 0.05 - 0.6 * v, 0.17, 0.5)
    box(imp, x1 - 0.125, y1 - 0.125, x2 + 0.125, y1 + 0.625)
    box(imp, x1 - 0.125, y2 - 0.625, x2 + 0.125, y2 + 0.125)
    box(imp, x1 - 0.125, y1 - 0.125, x1 + 0.625, y2 + 0.125)
    box(imp, x2 - 0.625, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if typ == "n":
        box("nwell", x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)
    for r in bars:  # a tap bar under every row, joined to the ring (latch-up: taps within 15 um)
        box("tap", x1, r.bot - 0.75, x2, r.bot - 0.25)
        box("li", x1, r.bot - 0.75, x2, r.bot - 0.25)
        box(imp, x1, r.bot - 0.875, x2, r.bot - 0.125)
        cuts("licon", x1 + 0.6, r.bot - 0.7, x2 - 0.6, r.bot - 0.3, 0.17, 1.0)
    cut("via1", x1 + 0.25, y1 + 0.25, 0.15)
    box("m2", x1 + 0.08, y1 + 0.09, x1 + 0.42, y1 + 0.41)
    hwire(net, y1 + 0.25, x1 + 0.25)


RM = 1.5  # ring inside edge from the channels
for k_ in ORDER:
    r = rows[k_]
    if k_ == GROUP["n"][0] or k_ == GROUP["p"][0]:
        y += 2.0 + 0.5 + RM
    r.place(X0 + 2.0, y)
    y = r.top + 1.0
    if k_ == GROUP["n"][-1] or k_ == GROUP["p"][-1]:
        y += RM + 0.5 + 2.5
    if k_ in ("ps2", "f"):
        y += 2.0
for grp, (typ, net) in (("n", ("p", "VSS")), ("p", ("n", "VDD"))):
    rs = [rows[k_] for k_ in GROUP[grp]]
    x2 = max(r.x0 + r.w for r in rs)
    yr = rs[-1].top + RM + 0.5  # the ring's top (the PMOS ring's, last)
    ring(X0 + 2.0 - RM - 0.5, rs[0].bot - RM - 0.5, x2 + RM + 0.5, yr, typ, net, rs)


# ---------------------------------------------------------------- capacitors
# Beside the pair, over the PMOS ring: Cc P|N side by side, Cs P|N side by side above them. Every
# plate has its own met4 wire to the spine (via3 onto its met3 line): the Cc wires run below the Cc
# pair, the Cs wires above the Cs pair, both clear of the INN line's span.
def h4wire(net, y, x):
    box("m4", SX[net] - 0.2, y - 0.2, x, y + 0.2)
    cut("via3", SX[net], y, 0.2)
    conn[net].append(y)


def cap(x, cy, w, tnet, bnet, d, wyb, wyt):
    """MIM w x w at (x, cy), its wires on side d (-1 below, +1 above): the bottom plate through a
    met3 ear and a met4 tab at the left, the top plate through a met4 strip at the right."""
    box("capm", x, cy, x + w, cy + w)
    box("m3", x - 0.2, cy - 0.2, x + w + 0.2, cy + w + 0.2)          # bottom plate
    box("m4", x + 0.2, cy + 0.2, x + w - 0.2, cy + w - 0.2)          # top plate
    e = cy + w if d > 0 else cy                                      # the edge facing the wires
    cuts("via3", x + 0.3, min(e - d * 0.3, e - d * 2.3), x + w - 0.3, max(e - d * 0.3, e - d * 2.3), 0.2, 0.4)
    box("m3", x - 0.2, e, x + 1.6, e + d * 2.8)                      # bottom plate's ear
    cuts("via3", x + 0.1, min(e + d * 1.4, e + d * 2.6), x + 1.3, max(e + d * 1.4, e + d * 2.6), 0.2, 0.4)
    box("m4", x, e + d * 1.3, x + 1.4, wyb + d * 0.2)                # its met4 tab
    h4wire(bnet, wyb, x + 1.4)
    box("m4", x + w - 3.0, e - d * 1.0, x + w - 1.0, wyt + d * 0.2)  # top plate out to its wire
    h4wire(tnet, wyt, x + w - 1.0)


inn = [ty for k_ in ("i1", "i2") for (m, ty) in rows[k_].tracks if m == "INN"]
xc0 = X0 + 2.0 + max(rows[k_].w for k_ in ("f", "i1", "i2")) + 8.0
cyB = max(inn) + 1.0 - 3.2 - 49.85        # Cs: its first wire 1 um over the INN line
cyA = min(min(inn) - 1.0 + 3.2, cyB - 38.2)  # Cc: its first wire 1 um under the INN line
assert cyA - 6.8 > yr + 1.0, "no room for the Cc wires over the PMOS ring"
ws = 49.85 + 3.0
for i, (tn, bn) in enumerate([("SPT", "SPB"), ("SNT", "SNB")]):           # Cs 5 pF, P then N
    cap(xc0 + i * ws, cyB, 49.85, tn, bn, 1, cyB + 49.85 + 3.2 + 2.4 * i, cyB + 49.85 + 4.4 + 2.4 * i)
xa = xc0 + (2 * 49.85 - 2 * 35.2) / 2
for i, tn in enumerate(["OUTP", "OUTN"]):                                  # Cc 2.5 pF, P then N
    cap(xa + i * (35.2 + 3.0), cyA, 35.2, tn, "CMFB", -1, cyA - 3.2 - 2.4 * i, cyA - 4.4 - 2.4 * i)

# INN: one local met3 line between the pair and its switches, VSS lines either side
xi = X0 + 2.0 + rows["i1"].xs[1] - 3.0
local = {"INN": [xi], "VSS": [xi - 1.0, xi + 1.0]}
for k_ in ORDER:
    r = rows[k_]
    r.draw()
    xend = X0 + 2.0 + r.w
    for (net, ty) in r.tracks:
        ch = "g" if ty < r.y0 else "s"
        xs = list(r.pinx.get((ch, net), []))
        if k_ in ("i1", "i2"):
            xs += local.get(net, [])
            for lx in local.get(net, []):
                via2(lx, ty)
        if net in r.full:
            xs.append(xend)
        if net in SX:
            hwire(net, ty, max(xs))
        else:
            box("m2", min(xs) - 0.2, ty - 0.16, max(xs) + 0.2, ty + 0.16)
ys = {n: [ty for k_ in ("i1", "i2") for (m, ty) in rows[k_].tracks if m == n] for n in local}
for n, xl in local.items():
    for lx in xl:
        box("m3", lx - 0.2, min(ys[n]) - 0.2, lx + 0.2, max(ys[n]) + 0.2)
box("m3pin", xi - 0.2, max(ys["INN"]) - 0.2, xi + 0.2, max(ys["INN"]) + 0.2)
top.shapes(L["m3txt"]).insert(db.Text("INN", db.Trans(g(xi), g(max(ys["INN"])))))

# ---------------------------------------------------------------- CMFB bleed
# res_high_po_0p35 from CMFB to VBN (= IB), 12 vertical segments of 101.05 um in series (1212.6 um),
# right of the CMFB capacitors, drawn as the keeper's stack turned upright: li joins at alternate
# ends, both terminals at the top end; two met2 wires above the block run left to the spine.
BLEED = ("CMFB", [101.05] * 12, "IB")
bx0 = xc0 + 2 * 49.85 + 3.0 + 3.0          # left segment's centre: 3 um clear of the Cs pair
byt = cyB + 49.85 + 5.5                    # the segments' top end, beside the Cs wires
bseg = BLEED[1]
bl = 2.08 + bseg[0] + 2.08                 # one poly strip: contact head, body, contact head
for j, ln in enumerate(bseg):
    xc = bx0 + j * RP
    box("poly", xc - 0.175, byt - bl, xc + 0.175, byt)
    box("polyres", xc - 0.175, byt - bl + 2.08, xc + 0.175, byt - 2.08)
    for ya in (byt - 2.16, byt - bl):      # end contacts: 2.0 x 0.19 licon, li, mcons, met1
        box("licon", xc - 0.095, ya + 0.08, xc + 0.095, ya + 2.08)
        box("li", xc - 0.175, ya, xc + 0.175, ya + 2.16)
        cuts("mcon", xc - 0.085, ya + 0.08, xc + 0.085, ya + 2.08, 0.17, 0.36)
        box("m1", xc - 0.125, ya + 0.02, xc + 0.125, ya + 2.14)
    if j + 1 < len(bseg):                  # join to the next segment at this one's far end
        ye = byt - bl if j % 2 == 0 else byt - 2.16
        box("li", xc, ye, xc + RP, ye + 2.16)
bxr = bx0 + (len(bseg) - 1) * RP
box("rpm", bx0 - 0.175 - 0.2, byt - bl - 0.46, bxr + 0.175 + 0.2, byt + 0.46)
box("psdm", bx0 - 0.285, byt - bl - 0.11, bxr + 0.285, byt + 0.11)
box("npc", bx0 - 0.27, byt - bl - 0.095, bxr + 0.27, byt + 0.095)
assert byt - bl - 1.0 > cyA - 4.4 - 2.4 + 0.2 and bxr + 1.0 < max(rows[k_].x0 + rows[k_].w for k_ in ORDER) + RM + 0.5
bwy = top.dbbox().top + 0.6        # the wires' height: above everything drawn so far
for net, xc, wy in ((BLEED[0], bx0, bwy), (BLEED[2], bxr, bwy + TP)):
    box("m1", xc - 0.17, byt - 0.6, xc + 0.17, byt - 0.1)
    cut("via1", xc, byt - 0.35, 0.15)
    box("m2", xc - 0.16, byt - 0.51, xc + 0.16, wy)
    hwire(net, wy, xc)

# spine lines and port labels
for n in SPINE:
    y1, y2 = min(conn[n]), max(conn[n])
    box("m3", SX[n] - 0.2, y1 - 0.2, SX[n] + 0.2, max(y2 + 0.2, y1 + 0.6))  # m3.6: 0.24 um2 at least
    if n in PORTS:
        box("m3pin", SX[n] - 0.2, y2 - 0.2, SX[n] + 0.2, y2 + 0.2)
        top.shapes(L["m3txt"]).insert(db.Text(n, db.Trans(g(SX[n]), g(y2))))

out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout")
os.makedirs(out, exist_ok=True)
ly.write(os.path.join(out, "int_core.gds"))
bb = top.dbbox()
print("int_core: %.1f x %.1f um, %.0f um2" % (bb.width(), bb.height(), bb.width() * bb.height()))
