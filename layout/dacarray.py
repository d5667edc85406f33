#!/usr/bin/env python3
# ============================================================================
# dacarray.py  --  common-centroid DAC unit array, drawn in gdstk
# ============================================================================

import argparse
import os
from pathlib import Path

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Core of 4 rows by 7 columns, top row first. Ak is a unit of DAC1 cell k,
# Bk the unit of DAC2 cell k. A ring of the same devices surrounds the core.

PLACEMENT = (
    "A1 A5 A4 B4 A3 A2 A0",
    "A6 A0 B2 B1 B6 A6 A4",
    "A2 A5 B5 B0 B3 A3 A1",
    "A3 A4 A0 A1 A2 A6 A5",
)

CORE_ROWS, CORE_COLUMNS = len(PLACEMENT), 7
ROWS, COLUMNS = CORE_ROWS + 2, CORE_COLUMNS + 2

# Eight places in the top and bottom rows of the ring, columns c1 to c7, feed
# the compensation lines: p1s and p1c of DAC1, p2s and p2c of DAC2. Each
# line's pair sits symmetrically about the centre. The other 18 places of the
# ring, marked -, are dummies.

RING = (
    "-     p2c_0 p1c_0 p1s_0 p2s_0 -     -",
    "-     -     p2s_1 p1s_1 p1c_1 p2c_1 -",
)

# ----------------------------------------------------------------------------
# Layers (GDS number, datatype)
# ----------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
PSD     = (14, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
PIN     = 2
LABEL   = 25

# ----------------------------------------------------------------------------
# Geometry, um
# ----------------------------------------------------------------------------
# The unit follows the kit's nmos PCell for w=8u l=10.4u ng=1. Its S/D metal
# is widened to 0.26 um so that a Via1 lands on it.

W, L          = 8.0, 10.4
SD            = 0.30                  # contact strip of each diffusion end
DEVICE_WIDTH  = 2 * (SD + 0.04) + L
CUT           = 0.16                  # Cont
CUT_PITCH     = 0.35
VIA           = 0.19                  # Via1 and Via2
PITCH_X       = DEVICE_WIDTH + 1.0
PITCH_Y       = 10.40
DEVICE_Y      = 1.30                  # device above its row's substrate tap
EDGE          = 1.5                   # taps and tracks past the outer devices

GATE_CUT_Y    = W + 0.30              # Cont.e wants 0.14 from Activ
GATE_M1       = (W + 0.25, W + 0.51)
GATE_BUS      = (W + 0.20, W + 0.56)
TRACK_Y       = 0.70                  # first drain track, from the Activ bottom
TRACK_PITCH   = 1.0
TRACK_WIDTH   = 0.40

VSSA_STRAP    = (1.0, 4.0)            # Metal3 over each column
VGDAC_STRAP   = (6.0, 7.0)            # Metal3 over each core column

X_LEFT  = -EDGE
X_RIGHT = (COLUMNS - 1) * PITCH_X + DEVICE_WIDTH + EDGE
Y_TOP   = ROWS * PITCH_Y + 0.60

# ----------------------------------------------------------------------------
# Shape list
# ----------------------------------------------------------------------------

shapes = []
labels = []


def rect(layer, x0, y0, x1, y1):
    shapes.append((layer, round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))


def cuts(layer, size, x0, x1, y, pitch):
    """A row of square cuts at pitch, centred between x0 and x1, bottom edge at y."""
    count = int((x1 - x0 - size) / pitch + 1e-9) + 1
    start = x0 + (x1 - x0 - (count - 1) * pitch - size) / 2
    start = round(start * 200) / 200
    for n in range(count):
        rect(layer, start + n * pitch, y, start + n * pitch + size, y + size)


def pin(metal, text, x0, y0, x1, y1):
    rect((metal, PIN), x0, y0, x1, y1)
    labels.append((text, (metal, LABEL), (x0 + x1) / 2, (y0 + y1) / 2))


# ----------------------------------------------------------------------------
# Unit device
# ----------------------------------------------------------------------------

def device(x, y, dummy):
    """One nmos with its Activ at (x, y); a dummy has every terminal joined in Metal1."""
    rect(ACTIV, x, y, x + DEVICE_WIDTH, y + W)
    gate = x + SD + 0.04
    rect(GATPOLY, gate, y - 0.18, gate + L, y + W + 0.56)

    # source and drain contacts
    top = y + (W + 0.51 if dummy else W)
    for edge in (x, x + DEVICE_WIDTH - SD):
        for n in range(int((W - 0.14 - CUT) / CUT_PITCH) + 1):
            rect(CONT, edge + 0.07, y + 0.07 + n * CUT_PITCH, edge + 0.07 + CUT, y + 0.07 + n * CUT_PITCH + CUT)
        rect(METAL1, edge + 0.02, y, edge + 0.28, top)

    # source down to the row tap
    rect(METAL1, x + 0.02, y - DEVICE_Y + 0.55, x + 0.28, y)

    # gate contacts on the poly head
    cuts(CONT, CUT, gate + 0.26, gate + L - 0.26, y + GATE_CUT_Y, 0.50)
    if dummy:
        rect(METAL1, x + 0.02, y + GATE_M1[0], x + DEVICE_WIDTH - 0.02, y + GATE_M1[1])
    else:
        rect(METAL1, gate + 0.26, y + GATE_M1[0], gate + L - 0.26, y + GATE_M1[1])
        cuts(VIA1, VIA, gate + 0.66, gate + L - 0.66, y + W + 0.285, 1.0)


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

def units():
    """(row, column, port) of every core unit, rows counted from the bottom of the array."""
    found, count = [], {}
    for line_number, line in enumerate(PLACEMENT):
        row = CORE_ROWS - line_number
        for column, name in enumerate(line.split(), start=1):
            dac, cell = name[0], int(name[1:])
            if dac == "A":
                index = count.get(cell, 0)
                count[cell] = index + 1
                port = f"d1_{cell}_{index}"
            else:
                port = f"d2_{cell}"
            found.append((row, column, port))
    return found


def ring_units():
    """(row, column, port) of every compensation feed in the top and bottom rows."""
    return [(row, column, port)
            for row, line in zip((ROWS - 1, 0), RING)
            for column, port in enumerate(line.split(), start=1) if port != "-"]


def draw():
    core = {(row, column): port for row, column, port in units()}
    if sorted(core.values()) != sorted([f"d1_{k}_{j}" for k in range(7) for j in range(3)] + [f"d2_{k}" for k in range(7)]):
        raise SystemExit("placement does not hold 3 units of each DAC1 cell and 1 of each DAC2 cell")
    ring = {(row, column): port for row, column, port in ring_units()}
    feeds = [f"p{dac}{line}_{j}" for dac in (1, 2) for line in "sc" for j in range(2)]
    if sorted(ring.values()) != sorted(feeds):
        raise SystemExit("ring does not hold 2 units of each of p1s, p1c, p2s and p2c")
    active = {**core, **ring}

    # devices
    for row in range(ROWS):
        for column in range(COLUMNS):
            device(column * PITCH_X, row * PITCH_Y + DEVICE_Y, (row, column) not in active)

    # substrate taps with vssa in Metal1 and Metal2
    for row in range(ROWS + 1):
        y = row * PITCH_Y
        rect(ACTIV, X_LEFT, y, X_RIGHT, y + 0.60)
        rect(PSD, X_LEFT - 0.10, y - 0.10, X_RIGHT + 0.10, y + 0.70)
        cuts(CONT, CUT, X_LEFT + 0.15, X_RIGHT - 0.15, y + 0.22, 0.50)
        rect(METAL1, X_LEFT, y + 0.05, X_RIGHT, y + 0.55)
        rect(METAL2, X_LEFT, y + 0.05, X_RIGHT, y + 0.55)
        cuts(VIA1, VIA, X_LEFT + 0.15, X_RIGHT - 0.15, y + 0.205, 0.60)

    # vssa straps in Metal3 over every column
    for column in range(COLUMNS):
        x0, x1 = (column * PITCH_X + edge for edge in VSSA_STRAP)
        rect(METAL3, x0, 0.05, x1, Y_TOP - 0.05)
        for row in range(ROWS + 1):
            cuts(VIA2, VIA, x0 + 0.10, x1 - 0.10, row * PITCH_Y + 0.205, 0.45)

    # gate buses in Metal2 and vgdac straps in Metal3, every row from c1 to c7
    first, last = PITCH_X, CORE_COLUMNS * PITCH_X
    for row in range(ROWS):
        y = row * PITCH_Y + DEVICE_Y
        rect(METAL2, first + SD + 0.30, y + GATE_BUS[0], last + DEVICE_WIDTH - SD - 0.30, y + GATE_BUS[1])
    for column in range(1, CORE_COLUMNS + 1):
        x0, x1 = (column * PITCH_X + edge for edge in VGDAC_STRAP)
        rect(METAL3, x0, 0.05, x1, Y_TOP - 0.05)
        for row in range(ROWS):
            cuts(VIA2, VIA, x0 + 0.10, x1 - 0.10, row * PITCH_Y + DEVICE_Y + W + 0.285, 0.41)

    # drains in Metal2, the left three columns out to the left edge
    for (row, column), port in active.items():
        x = column * PITCH_X + DEVICE_WIDTH - SD
        y = row * PITCH_Y + DEVICE_Y + TRACK_Y + (column - 1) * TRACK_PITCH
        if column <= 3:
            rect(METAL2, X_LEFT, y, x + 0.30, y + TRACK_WIDTH)
            pin(METAL2[0], port, X_LEFT, y, X_LEFT + 1.0, y + TRACK_WIDTH)
        else:
            rect(METAL2, x - 0.04, y, X_RIGHT, y + TRACK_WIDTH)
            pin(METAL2[0], port, X_RIGHT - 1.0, y, X_RIGHT, y + TRACK_WIDTH)
        rect(VIA1, x + 0.055, y + 0.105, x + 0.055 + VIA, y + 0.105 + VIA)

    # supply and gate pins at the top and bottom edges of the centre column
    centre = (COLUMNS // 2) * PITCH_X
    pin(METAL3[0], "vssa", centre + VSSA_STRAP[0], 0.05, centre + VSSA_STRAP[1], 1.05)
    pin(METAL3[0], "vgdac", centre + VGDAC_STRAP[0], Y_TOP - 1.05, centre + VGDAC_STRAP[1], Y_TOP - 0.05)
    return active


# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

def write_gds(path):
    import gdstk

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("dacarray")
    for layer, x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    for text, layer, x, y in labels:
        cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


def render(gds, png, width=1400):
    """Picture of the drawn array from KLayout's own renderer, in the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    height = round(width * Y_TOP / (X_RIGHT - X_LEFT))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def centroids(active):
    """Offset of each cell's and each compensation line's centroid from the array centre, um."""
    centre = ((COLUMNS - 1) / 2 * PITCH_X, (ROWS - 1) / 2 * PITCH_Y)
    groups = {}
    for (row, column), port in active.items():
        groups.setdefault(port if port.startswith("d2") else port.rsplit("_", 1)[0], []).append(
            (column * PITCH_X - centre[0], row * PITCH_Y - centre[1]))
    return {name: tuple(sum(axis) / len(points) for axis in zip(*points)) for name, points in sorted(groups.items())}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=Path, default=Path("build/gds/dacarray.gds"))
    parser.add_argument("--centroids", action="store_true", help="print the centroid offset of each cell and line")
    parser.add_argument("--png", type=Path, help="render the GDS already drawn into this PNG with KLayout, and draw nothing")
    arguments = parser.parse_args()

    # KLayout's Python module sits in another interpreter than gdstk, so
    # rendering is a run of its own
    if arguments.png:
        render(arguments.gds, arguments.png)
        return

    active = draw()
    write_gds(arguments.gds)
    if arguments.centroids:
        for name, (x, y) in centroids(active).items():
            print(f"{name:6s} {x:7.2f} {y:7.2f}")


if __name__ == "__main__":
    main()
