# OTA layout
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

SCHEMATIC = "circuits/ota.spice"

# Device rows, bottom to top
# Each row holds wells (one bulk net each) with taps at both ends. A device
# is split into as many units as its name appears, each unit taking an equal
# share of its fingers. A dummy is one finger of the unit beside it, tied to
# the bulk. The rows that touch the outputs are stacked together around the
# capacitors, and the folding nodes' rows sit below them, so that both kinds
# of net run short. Within a row the output devices come first, next to the
# spine column.
ROWS = [
    ("pmos", [("VDD", "dummy xtail xtail xtail xrtail xtail xtail dummy")]),
    ("pmos", [("tail", "dummy xinp xinn xinn xinp xinp xinn xinn xinp dummy"),
              ("rtail", "dummy xrinp xrinn dummy")]),
    ("nmos", [("VSS", "dummy xsinkp xsinkn xsinkp xsinkn xsinkp xsinkn xrsink xwdio xwsink dummy")]),
    ("nmos", [("VSS", "dummy xncasp xncasn xncasn xncasp xboostp xboostn xrboost xrncas dummy")]),
    ("nmos", [("VSS", "dummy xs3p xpdp xtieop xtieon xpdn xs3n xs1p xs1n xs2p xs2n xs4p xs4n xpdc xpdinvn "
                      "xtie1n xtie2n xtieinvn dummy")]),
    ("pmos", [("VDD", "dummy xs3pp xpdpp xtieopp xtieopn xpdpn xs3pn xs1pp xs1pn xs2pp xs2pn xs4pp xs4pn xpdpc xpdinvp "
                      "xtie1p xtie2p xtieinvp xwsw dummy")]),
    ("caps", "xccp xccn xcsp xcsn"),
    ("pmos", [("VDD", "dummy xpcasp xpcasn xpcasn xpcasp tap xpcasp xpcasn xpcasn xpcasp dummy"),
              ("VDD", "dummy xrpcas xwcas dummy")]),
    ("pmos", [("VDD", "dummy xsrcp xsrcn tap xsrcn xsrcp dummy"),
              ("VDD", "dummy xrsrc xwsrc xwmir xbloadp xbloadn xrbload dummy")]),
]
CAPS = next(wells for kind, wells in ROWS if kind == "caps")

# Spines nearest the devices, for the nets where wiring load costs most
# The supplies sit between the outputs because two long neighbouring spines
# couple 20 fF, which counts twice in the differential half circuit.
NEAR_NETS = ["OUTP", "VSS", "OUTN", "VDD", "foldp", "VCM", "foldn", "topp", "cmfb", "topn", "boostp", "VBP", "boostn"]

# Nets whose tracks get a free track on each side
QUIET_NETS = {"OUTP", "OUTN"}

# Layers
ACTIV, POLY, CONT, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
VIA4, M5, TOPVIA1, TOPMETAL1, NWELL, PSD = (66, 0), (67, 0), (125, 0), (126, 0), (31, 0), (14, 0)
M4_PIN, M4_TEXT = (50, 2), (50, 25)

# Rules and pitches (nm)
UNIT_GAP = 600
WELL_GAP = 2800
WELL_MARGIN = 400
TRACK_PITCH = 600
TRACK_WIDTH = 200
CHANNEL_EDGE = 450
STRAP_WIDTH = 260
PAD = 310
SPINE_GAP = 1500
SPINE_PITCH = 1200
SPINE_WIDTH = 200


def snap(value):
    return int(round(value / 5.0)) * 5


def read_schematic(path):
    """Return the ports and {instance: (nets, model, params)} of the ota subcircuit."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "ota":
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = (plain[:-1], plain[-1], params)
    if ports is None:
        sys.exit(f"ota.py: no ota subcircuit in {path}")
    return ports, devices


def tracks(nets, base):
    """Give each net a track in a channel from base up, and return them with the channel's height."""
    positions, slot = {}, 0
    for net in nets:
        # leave a free track on each side of an output, to keep its coupling low
        if net in QUIET_NETS and slot:
            slot += 1
        positions[net] = base + CHANNEL_EDGE + slot * TRACK_PITCH
        slot += 2 if net in QUIET_NETS else 1
    return positions, 2 * CHANNEL_EDGE + max(slot - 1, 0) * TRACK_PITCH


def microns(text):
    """Read a SPICE length such as 1.8u or 130n in nm."""
    scale = {"u": 1000.0, "n": 1.0}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e9


class Drawing:
    def __init__(self, ports, devices):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("ota")
        self.ports, self.devices = ports, devices
        self.pcells = {}
        self.channels = []

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                sys.exit(f"ota.py: the kit gave no {name} PCell for {params}")
            self.pcells[key] = cell
        return self.pcells[key]

    def shapes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(snap(x), snap(y))))

    # Units of one row

    def units(self, kind, pattern, bulk):
        tokens = pattern.split()
        counts = {token: tokens.count(token) for token in tokens if token not in ("dummy", "tap")}
        units = []
        for index, token in enumerate(tokens):
            if token == "tap":
                units.append((None, None, [bulk]))
                continue
            name = token
            if token == "dummy":
                name = tokens[index + 1] if index == 0 else tokens[index - 1]
            nets, model, params = self.devices[name]
            if model != f"sg13_lv_{kind}":
                sys.exit(f"ota.py: {name} is a {model}, not in a {kind} row")
            fingers = int(params.get("ng", "1"))
            if fingers % counts[name]:
                sys.exit(f"ota.py: {name} has {fingers} fingers, which {counts[name]} units cannot share")
            share = fingers // counts[name]

            # give a dummy one finger, since the extraction simulates every finger as a device
            if token == "dummy":
                share = 1
            width = microns(params["w"]) * share / fingers
            cell = self.pcell(kind, w=f"{snap(width) / 1000:g}u", l=params["l"], ng=str(share))
            drain, gate, source = nets[0], nets[1], nets[2]
            if token == "dummy":
                drain = gate = source = bulk
            elif nets[3] != bulk:
                sys.exit(f"ota.py: {name} has its bulk on {nets[3]}, not on the {bulk} well")
            units.append((cell, gate, [source, drain]))
        return units

    def tap(self, kind, height):
        name = "ptap1" if kind == "nmos" else "ntap1"
        return self.pcell(name, w="1u", l=f"{max(height, 1000) / 1000:g}u")

    # Rows and channels

    def row(self, kind, wells, base):
        """Place one row with its source-drain channel below and gate channel above."""
        placed, x = [], 0
        self.implants = []
        for well, (bulk, pattern) in enumerate(wells):
            if well:
                x += WELL_GAP
            units = self.units(kind, pattern, bulk)
            height = max(self.shapes(cell, ACTIV)[0].height() for cell, _, _ in units if cell is not None)
            tap = self.tap(kind, height)
            start, run = x, None
            for cell, gate, terminals in [(None, None, [bulk])] + units + [(None, None, [bulk])]:
                cell = cell or tap
                placed.append((cell, gate, terminals, x, well))
                width = self.shapes(cell, ACTIV)[0].width()
                if kind == "pmos" and gate is not None:
                    run = (run[0] if run else x, x + width)
                elif run:
                    self.implants.append((run, height))
                    run = None
                x += width + UNIT_GAP
            if kind == "pmos":
                placed.append((None, None, [], (start, x - UNIT_GAP, height), well))

        # channel of sources and drains
        below = []
        for cell, _, terminals, _, _ in placed:
            if cell is not None:
                below += terminals if len(terminals) == 1 else [terminals[index % 2] for index in range(len(self.shapes(cell, M1)))]
        sd_nets = list(dict.fromkeys(below))
        sd_tracks, span = tracks(sd_nets, base)
        row_y = base + span + 600
        sd_channel = (sd_tracks, {net: [] for net in sd_nets})

        # one implant over each run of PMOS units, to avoid notches between them
        for (left, right), tall in self.implants:
            self.box(PSD, left - 180, row_y - 300, right + 180, row_y + tall + 300)

        # devices and their straps
        height = 0
        gate_straps = []
        for cell, gate, terminals, x, well in placed:
            if cell is None:
                start, end, tall = x
                self.box(NWELL, start - WELL_MARGIN, row_y - WELL_MARGIN, end + WELL_MARGIN, row_y + tall + WELL_MARGIN)
                continue
            self.place(cell, x, row_y)
            strips = self.shapes(cell, M1)
            nets = terminals if len(terminals) == 1 else [terminals[index % 2] for index in range(len(strips))]
            for strip, net in zip(strips, nets):
                center = x + strip.center().x
                self.box(M1, center - 80, row_y - 595, center + 80, row_y + strip.bottom + 100)
                self.square(M1, center, row_y - 450, PAD)
                self.square(VIA1, center, row_y - 450, 190)
                self.box(M2, center - STRAP_WIDTH / 2, sd_tracks[net] - 150, center + STRAP_WIDTH / 2, row_y - 305)
                self.square(VIA2, center, sd_tracks[net], 190)
                sd_channel[1][net].append(center)
            top = self.shapes(cell, ACTIV)[0].height()
            height = max(height, top)
            if gate is not None:
                gate_straps.append((self.gate(cell, x, row_y, top), row_y + top + 305, gate))

        # channel of gates
        gate_nets = list(dict.fromkeys(net for _, _, net in gate_straps))
        gate_base = row_y + height + 600
        gate_tracks, span = tracks(gate_nets, gate_base)
        gate_channel = (gate_tracks, {net: [] for net in gate_nets})
        for center, bottom, net in gate_straps:
            self.box(M2, center - STRAP_WIDTH / 2, bottom, center + STRAP_WIDTH / 2, gate_tracks[net] + 150)
            self.square(VIA2, center, gate_tracks[net], 190)
            gate_channel[1][net].append(center)
        self.channels += [sd_channel, gate_channel]
        return gate_base + span

    def gate(self, cell, x, row_y, top):
        """Join the fingers above the active area and contact them at the middle."""
        fingers = self.shapes(cell, POLY)
        left, right = x + fingers[0].left, x + fingers[-1].right
        center = snap((left + right) / 2)
        for finger in fingers:
            self.box(POLY, x + finger.left, row_y + top, x + finger.right, row_y + top + 600)
        self.box(POLY, min(left, center - 150), row_y + top + 300, max(right, center + 150), row_y + top + 600)
        self.square(CONT, center, row_y + top + 450, 160)
        self.square(M1, center, row_y + top + 450, PAD)
        self.square(VIA1, center, row_y + top + 450, 190)
        return center

    def capacitors(self, base):
        """Place the MIM row above its own channel, with both plates strapped down on Metal4."""
        caps = []
        for name in CAPS.split():
            nets, model, params = self.devices[name]
            if model != "cap_cmim":
                sys.exit(f"ota.py: {name} is a {model}, not a MIM capacitor")
            caps.append((name, nets[0], nets[1], self.pcell("cmim", w=params["w"], l=params["l"])))
        nets = list(dict.fromkeys(net for _, top, bottom, _ in caps for net in (top, bottom)))
        cap_tracks, span = tracks(nets, base)
        channel = (cap_tracks, {net: [] for net in nets}, VIA3)
        cap_y = base + span + 2500
        x = 0
        for name, top, bottom, cell in caps:
            plate = self.shapes(cell, (36, 0))[0]
            self.place(cell, x, cap_y)
            bottom_x, top_x = x + 1000, x + plate.width() / 2

            # bottom plate from the Metal5 margin
            self.square(VIA4, bottom_x, cap_y - 300, 190)
            self.box(M4, bottom_x - STRAP_WIDTH / 2, cap_tracks[bottom] - 150, bottom_x + STRAP_WIDTH / 2, cap_y - 155)
            self.square(VIA3, bottom_x, cap_tracks[bottom], 190)
            channel[1][bottom].append(bottom_x)

            # top plate out on TopMetal1 and down to a Metal5 pad
            self.box(TOPMETAL1, top_x - 820, cap_y - 2100, top_x + 820, cap_y + 500)
            self.square(TOPVIA1, top_x, cap_y - 1400, 420)
            self.box(M5, top_x - 310, cap_y - 1710, top_x + 910, cap_y - 1090)
            self.square(VIA4, top_x + 600, cap_y - 1400, 190)
            self.box(M4, top_x + 600 - STRAP_WIDTH / 2, cap_tracks[top] - 150, top_x + 600 + STRAP_WIDTH / 2, cap_y - 1255)
            self.square(VIA3, top_x + 600, cap_tracks[top], 190)
            channel[1][top].append(top_x + 600)
            x += plate.width() + 2200
        self.channels.append(channel)
        return cap_y + plate.height() + 600

    # Spines

    def spines(self):
        """Run every track left to a Metal4 spine of its net, and label the ports there."""
        seen = {}
        for channel in self.channels:
            for net, straps in channel[1].items():
                seen.setdefault(net, []).append((channel[0][net], straps))
        wanted = [net for net in seen if len(seen[net]) > 1 or net in self.ports]
        order = [net for net in NEAR_NETS if net in wanted] + [net for net in wanted if net not in NEAR_NETS]
        order += [net for net in self.ports if net not in seen]
        spine_x = {net: -SPINE_GAP - index * SPINE_PITCH for index, net in enumerate(order)}
        for net, uses in seen.items():
            for track_y, straps in uses:
                left = spine_x.get(net, min(straps)) - 150
                self.box(M3, left, track_y - TRACK_WIDTH / 2, max(straps) + 150, track_y + TRACK_WIDTH / 2)
                if net in spine_x:
                    self.square(VIA3, spine_x[net], track_y, 190)
        for net, x in spine_x.items():
            ys = [track_y for track_y, _ in seen.get(net, [])] or [0]
            low, high = min(ys) - 150, max(max(ys) + 150, min(ys) + 2000)
            self.box(M4, x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)
            if net in self.ports:
                self.box(M4_PIN, x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)
                label = db.Text(net, db.Trans(snap(x), snap((low + high) / 2)))
                self.top.shapes(self.layout.layer(*M4_TEXT)).insert(label)

    def check(self):
        """Stop if a device of the schematic was left out of the table."""
        drawn = set(CAPS.split())
        for kind, wells in ROWS:
            for _, pattern in ([] if kind == "caps" else wells):
                drawn |= set(pattern.split()) - {"dummy", "tap"}
        missing = sorted(set(self.devices) - drawn)
        unknown = sorted(drawn - set(self.devices))
        if missing or unknown:
            sys.exit(f"ota.py: devices not drawn {missing}, not in the schematic {unknown}")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: ota.py OUT.gds")
    ports, devices = read_schematic(SCHEMATIC)
    drawing = Drawing(ports, devices)
    drawing.check()

    # draw the rows from the bottom
    base = 0
    for index, (kind, wells) in enumerate(ROWS):
        if kind == "caps":
            base = drawing.capacitors(base)
        else:
            base = drawing.row(kind, wells, base)
        print(f"ota.py: row {index} ({kind}) placed, top at {base / 1000:.2f} um")
    drawing.spines()

    # write the cell alone, flattened onto the grid of the kit
    drawing.top.flatten(True)
    for cell in list(drawing.layout.each_cell()):
        if cell.cell_index() != drawing.top.cell_index():
            cell.delete()
    bbox = drawing.top.bbox()
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    drawing.layout.write(sys.argv[1])
    print(f"ota.py: wrote {sys.argv[1]}, {bbox.width() / 1000:.2f} x {bbox.height() / 1000:.2f} um")


if __name__ == "__main__":
    main()
