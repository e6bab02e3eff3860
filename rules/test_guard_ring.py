# Guard-ring rule tests

import os
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

RULE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "guard_ring.py")

# drawing layers
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_PIN = (69, 16)
NSDM = (93, 44)
PSDM = (94, 20)
MARKER = (81, 79)

# array marker, nm
ARRAY = db.Box(0, 0, 6000, 4000)

# ring geometry, nm
TAP_WIDTH = 290
IMPLANT_ENCLOSURE = 125
CUT = 170
CUT_PITCH = 340
CUT_FROM_CORNER = 120
CUT_INSET = 60
LI1_WIDTH = 170
NEAR = 500


def snap(value):
    return value - value % 5


def cut_positions(start, end):
    room = end - start
    count = (room - CUT) // CUT_PITCH + 1
    span = CUT + (count - 1) * CUT_PITCH
    first = start + snap((room - span) // 2)
    return [first + index * CUT_PITCH for index in range(count)]


def bars(inner, width):
    return [
        db.Box(inner.left - width, inner.bottom - width, inner.right + width, inner.bottom),
        db.Box(inner.left - width, inner.top, inner.right + width, inner.top + width),
        db.Box(inner.left - width, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, inner.right + width, inner.top),
    ]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.unit = None

    def shapes(self, cell, layer):
        return cell.shapes(self.layout.layer(*layer))

    def add(self, cell, layer, *boxes):
        for box in boxes:
            self.shapes(cell, layer).insert(box)

    def label(self, cell, layer, string, x, y):
        self.shapes(cell, layer).insert(db.Text(string, db.Trans(db.Point(x, y))))

    def nfet_unit(self):
        if self.unit is not None:
            return self.unit
        unit = self.layout.create_cell("nfet_unit")
        self.add(unit, DIFF, db.Box(0, 0, 1200, 2000))
        self.add(unit, POLY, db.Box(450, -130, 750, 2130))
        self.add(unit, NSDM, db.Box(-125, -125, 1325, 2125))
        for x in (140, 890):
            for y in cut_positions(120, 1880):
                self.add(unit, LICON, db.Box(x, y, x + CUT, y + CUT))
            self.add(unit, LI1, db.Box(x - 50, 120, x + CUT + 50, 1880))
        self.unit = unit
        return unit

    # marked array of three units
    def array(self, name, marked=True):
        cell = self.layout.create_cell(name)
        unit = self.nfet_unit()
        for x in (600, 2400, 4200):
            cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Point(x, 1000))))
        self.add(cell, MARKER, ARRAY)
        if marked:
            self.label(cell, MARKER, "matched_array", 3000, 2000)
        return cell

    def ring(self, cell, left=NEAR, right=NEAR, bottom=NEAR, top=NEAR, cut=None, left_licon=None, label="vss", source_strap=True):
        inner = db.Box(ARRAY.left - left, ARRAY.bottom - bottom, ARRAY.right + right, ARRAY.top + top)
        layers = {layer: db.Region() for layer in (TAP, PSDM, LICON, LI1, MCON, MET1)}
        for box in bars(inner, TAP_WIDTH):
            layers[TAP].insert(box)
            layers[MET1].insert(box)
        for box in bars(inner.enlarged(-IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE), TAP_WIDTH + 2 * IMPLANT_ENCLOSURE):
            layers[PSDM].insert(box)
        for box in bars(inner.enlarged(CUT_INSET, CUT_INSET), LI1_WIDTH):
            layers[LI1].insert(box)

        # cuts clear of the inner corners
        along_x = cut_positions(inner.left + CUT_FROM_CORNER, inner.right - CUT_FROM_CORNER)
        along_y = cut_positions(inner.bottom + CUT_FROM_CORNER, inner.top - CUT_FROM_CORNER)
        near_edge = TAP_WIDTH - CUT_INSET
        for layer in (LICON, MCON):
            for x in along_x:
                layers[layer].insert(db.Box(x, inner.bottom - near_edge, x + CUT, inner.bottom - CUT_INSET))
                layers[layer].insert(db.Box(x, inner.top + CUT_INSET, x + CUT, inner.top + near_edge))
            lefts = along_y if layer == MCON or left_licon is None else left_licon
            for y in lefts:
                layers[layer].insert(db.Box(inner.left - near_edge, y, inner.left - CUT_INSET, y + CUT))
            for y in along_y:
                layers[layer].insert(db.Box(inner.right + CUT_INSET, y, inner.right + near_edge, y + CUT))

        for layer, boxes in (cut or {}).items():
            for box in boxes:
                layers[layer] -= db.Region(box)
        for layer, region in layers.items():
            self.shapes(cell, layer).insert(region)

        # strap first source to ring
        if source_strap:
            self.add(cell, LI1, db.Box(690, inner.bottom - CUT_INSET - LI1_WIDTH, 960, 1200))
        if label:
            self.label(cell, MET1, label, inner.center().x, inner.bottom - TAP_WIDTH // 2)
        return inner

    def write(self, path):
        self.layout.write(path)
        return path


def drawn(path, name="array", **ring):
    drawing = Drawing()
    cell = drawing.array(name)
    drawing.ring(cell, **ring)
    return drawing.write(path)


class GuardRingTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="guard_ring_")
        self.addCleanup(self.folder.cleanup)

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def run_rule(self, *paths):
        result = subprocess.run([sys.executable, RULE, *paths], capture_output=True, text=True, timeout=300)
        output = result.stdout + result.stderr
        return result.returncode, output

    def assert_passes(self, *paths):
        status, output = self.run_rule(*paths)
        self.assertEqual(status, 0, output)
        self.assertIn("closed p+ tap ring on vss", output)
        self.assertNotIn("guard ring", output, "a pass must not print the words that a failure prints")
        return output

    def assert_fails(self, *paths, words=()):
        status, output = self.run_rule(*paths)
        self.assertEqual(status, 1, output)
        named = [line for line in self.failures(output) if any(line.startswith(path + ": ") for path in paths)]
        self.assertTrue(named, output)
        for word in words:
            self.assertIn(word, output)
        return output

    def failures(self, output):
        return [line for line in output.splitlines() if "guard ring breach" in line or "cannot check the guard ring" in line]

    def breaches(self, output):
        return [line for line in output.splitlines() if "guard ring breach" in line]

    def assert_one_breach(self, path, breach):
        status, output = self.run_rule(path)
        self.assertEqual(status, 1, output)
        self.assertEqual(self.breaches(output), [f"{path}: array: guard ring breach: {breach}"], output)

    def side_box(self, side, low, high, depth=2000):
        inner = ARRAY.enlarged(NEAR, NEAR)
        return {
            "left": db.Box(inner.left - depth, low, inner.left, high),
            "right": db.Box(inner.right, low, inner.right + depth, high),
            "bottom": db.Box(low, inner.bottom - depth, high, inner.bottom),
            "top": db.Box(low, inner.top, high, inner.top + depth),
        }[side]

    def without_tap(self, name, side, low, high):
        box = self.side_box(side, low, high)
        return drawn(self.path(name), cut={TAP: [box], PSDM: [box]})

    # Keep each window edge between two cuts, or a clipped cut is left behind.
    def without_licon(self, name, side, low, high):
        return drawn(self.path(name), cut={LICON: [self.side_box(side, low, high)]})

    def gap_place(self, output):
        lines = self.breaches(output)
        self.assertEqual(len(lines), 1, output)
        place = re.search(r"gap at \((-?[\d.]+), (-?[\d.]+)\) um", lines[0])
        self.assertIsNotNone(place, output)
        return float(place.group(1)), float(place.group(2))

    # complete ring
    def test_complete_ring_passes(self):
        path = drawn(self.path("complete.gds"))
        output = self.assert_passes(path)
        self.assertIn("array: closed p+ tap ring on vss, inner edge 0.50 to 0.50 um from the array", output)

    # loop gaps
    def test_tap_gap_fails_at_the_gap(self):
        gap = db.Box(-1500, 1500, ARRAY.left - NEAR + IMPLANT_ENCLOSURE, 2000)
        path = drawn(self.path("tap_gap.gds"), cut={TAP: [gap], PSDM: [gap]})
        output = self.assert_fails(path, words=["tap_gap.gds: array: guard ring breach: p+ tap loop open, 0.50 um gap"])
        x, y = self.gap_place(output)
        self.assertAlmostEqual(y, 1.75, places=3)
        self.assertGreaterEqual(x, -(NEAR + TAP_WIDTH) / 1000)
        self.assertLessEqual(x, -NEAR / 1000)

    def test_met1_gap_fails(self):
        gap = db.Box(ARRAY.right + NEAR - 100, 1500, ARRAY.right + NEAR + 1000, 2000)
        path = drawn(self.path("met1_gap.gds"), cut={MET1: [gap]})
        output = self.assert_fails(path, words=["met1 loop open, 0.50 um gap"])
        x, y = self.gap_place(output)
        self.assertAlmostEqual(y, 1.75, places=3)
        self.assertGreaterEqual(x, (ARRAY.right + NEAR) / 1000)
        self.assertLessEqual(x, (ARRAY.right + NEAR + TAP_WIDTH) / 1000)

    def test_li1_gap_fails(self):
        gap = db.Box(2000, ARRAY.top + NEAR - 100, 2500, ARRAY.top + NEAR + 1000)
        path = drawn(self.path("li1_gap.gds"), cut={LI1: [gap]})
        output = self.assert_fails(path, words=["li1 loop open, 0.50 um gap"])
        x, y = self.gap_place(output)
        self.assertAlmostEqual(x, 2.25, places=3)
        self.assertGreaterEqual(y, (ARRAY.top + NEAR + CUT_INSET) / 1000)
        self.assertLessEqual(y, (ARRAY.top + NEAR + CUT_INSET + LI1_WIDTH) / 1000)

    # gap place on each side
    def test_left_tap_gap_is_placed(self):
        path = self.without_tap("left_gap.gds", "left", 1500, 2000)

        # Expect the gap in the outer 0.1 um band of the ring, not on the centre line of the bar.
        self.assert_one_breach(path, "p+ tap loop open, 0.50 um gap at (-0.74, 1.75) um")

    def test_right_tap_gap_is_placed(self):
        path = self.without_tap("right_gap.gds", "right", 2500, 3000)
        self.assert_one_breach(path, "p+ tap loop open, 0.50 um gap at (6.74, 2.75) um")

    def test_bottom_tap_gap_is_placed(self):
        path = self.without_tap("bottom_gap.gds", "bottom", 1000, 1500)
        self.assert_one_breach(path, "p+ tap loop open, 0.50 um gap at (1.25, -0.74) um")

    def test_top_tap_gap_is_placed(self):
        path = self.without_tap("top_gap.gds", "top", 4000, 4500)
        self.assert_one_breach(path, "p+ tap loop open, 0.50 um gap at (4.25, 4.74) um")

    # missing side named
    def test_missing_left_side_is_named(self):
        path = self.without_tap("no_left.gds", "left", -3000, 10000)
        self.assert_one_breach(path, "p+ tap loop open, no p+ tap on the left side of the array, at (0.00, 2.00) um")

    def test_missing_right_side_is_named(self):
        path = self.without_tap("no_right.gds", "right", -3000, 10000)
        self.assert_one_breach(path, "p+ tap loop open, no p+ tap on the right side of the array, at (6.00, 2.00) um")

    def test_missing_bottom_side_is_named(self):
        path = self.without_tap("no_bottom.gds", "bottom", -3000, 10000)
        self.assert_one_breach(path, "p+ tap loop open, no p+ tap on the bottom side of the array, at (3.00, 0.00) um")

    def test_missing_top_side_is_named(self):
        path = self.without_tap("no_top.gds", "top", -3000, 10000)
        self.assert_one_breach(path, "p+ tap loop open, no p+ tap on the top side of the array, at (3.00, 4.00) um")

    # licon stretch place
    def test_left_licon_stretch_is_placed(self):
        path = self.without_licon("left_stretch.gds", "left", 900, 2000)
        self.assert_one_breach(path, "licon leaves 1.19 um without a cut on the left side of the p+ tap loop, over 1.00 um, at (-0.645, 1.49) um")

    def test_right_licon_stretch_is_placed(self):
        path = self.without_licon("right_stretch.gds", "right", 2300, 3700)
        self.assert_one_breach(path, "licon leaves 1.53 um without a cut on the right side of the p+ tap loop, over 1.00 um, at (6.645, 3.02) um")

    def test_bottom_licon_stretch_is_placed(self):
        path = self.without_licon("bottom_stretch.gds", "bottom", 900, 2300)
        self.assert_one_breach(path, "licon leaves 1.53 um without a cut on the bottom side of the p+ tap loop, over 1.00 um, at (1.64, -0.645) um")

    def test_top_licon_stretch_is_placed(self):
        path = self.without_licon("top_stretch.gds", "top", 3650, 5000)
        self.assert_one_breach(path, "licon leaves 1.53 um without a cut on the top side of the p+ tap loop, over 1.00 um, at (4.36, 4.645) um")

    # licon along a side
    def left_licon(self, gap):
        inner_bottom, inner_top = ARRAY.bottom - NEAR, ARRAY.top + NEAR
        cuts = [inner_bottom + CUT_FROM_CORNER]
        while cuts[-1] < 1500:
            cuts.append(cuts[-1] + CUT_PITCH)
        cuts.append(cuts[-1] + CUT + gap)
        while cuts[-1] + CUT_PITCH + CUT <= inner_top - CUT_FROM_CORNER:
            cuts.append(cuts[-1] + CUT_PITCH)
        return cuts

    def test_licon_missing_on_one_side_fails(self):
        path = drawn(self.path("no_left_licon.gds"), left_licon=[])
        self.assert_fails(path, words=["licon leaves 5.00 um without a cut on the left side"])

    def test_licon_stretch_at_the_limit_passes(self):
        self.assert_passes(drawn(self.path("licon_1000.gds"), left_licon=self.left_licon(1000)))

    def test_licon_stretch_past_the_limit_fails(self):
        path = drawn(self.path("licon_1005.gds"), left_licon=self.left_licon(1005))
        self.assert_fails(path, words=["licon leaves 1.005 um without a cut on the left side"])

    # ring net
    def test_ring_labelled_vdd_fails(self):
        self.assert_fails(drawn(self.path("vdd.gds"), label="vdd"), words=["labelled vdd", "not vss"])

    def test_ring_without_label_fails(self):
        self.assert_fails(drawn(self.path("unlabelled.gds"), label=None), words=["no label"])

    def test_vss_ring_joined_to_vdd_fails(self):
        drawing = Drawing()
        cell = drawing.array("array")
        inner = drawing.ring(cell)
        pad = db.Box(3000, inner.bottom - TAP_WIDTH - 1500, 3500, inner.bottom - TAP_WIDTH + 10)
        drawing.add(cell, MET1, pad)
        drawing.label(cell, MET1, "vdd", pad.center().x, pad.bottom + 200)
        path = drawing.write(self.path("short.gds"))
        self.assert_fails(path, words=["joins vss to vdd", "a short"])

    def test_vss_on_met2_strap_passes(self):
        drawing = Drawing()
        cell = drawing.array("array")
        inner = drawing.ring(cell, label=None)
        strap = db.Box(2000, inner.bottom - TAP_WIDTH - 2000, 2500, inner.bottom)
        drawing.add(cell, MET2, strap)
        drawing.add(cell, VIA1, db.Box(2175, inner.bottom - 220, 2325, inner.bottom - 70))
        drawing.add(cell, MET2_PIN, db.Box(2000, strap.bottom, 2500, strap.bottom + 500))
        drawing.label(cell, MET2_PIN, "vss", 2250, strap.bottom + 250)
        self.assert_passes(drawing.write(self.path("met2_label.gds")))

    # distance from the array
    def test_left_side_at_the_limit_passes(self):
        output = self.assert_passes(drawn(self.path("left_2000.gds"), left=2000))
        self.assertIn("inner edge 0.50 to 2.00 um", output)

    def test_left_side_past_the_limit_fails(self):
        self.assert_fails(drawn(self.path("left_2050.gds"), left=2050), words=["left side inner edge 2.05 um from the array"])

    def test_right_side_at_the_limit_passes(self):
        output = self.assert_passes(drawn(self.path("right_2000.gds"), right=2000))
        self.assertIn("inner edge 0.50 to 2.00 um", output)

    def test_right_side_past_the_limit_fails(self):
        self.assert_fails(drawn(self.path("right_2050.gds"), right=2050), words=["right side inner edge 2.05 um from the array"])

    def test_ring_touching_the_array_fails(self):
        self.assert_fails(drawn(self.path("touching.gds"), bottom=0), words=["p+ tap touches the array on the bottom side"])

    def test_ring_overlapping_the_array_fails(self):
        self.assert_fails(drawn(self.path("overlapping.gds"), bottom=-100), words=["p+ tap touches or overlaps the array"])

    # marked cells
    def test_bad_one_of_two_marked_cells_is_named(self):
        drawing = Drawing()
        good = drawing.array("array_good")
        drawing.ring(good)
        bare = drawing.array("array_bare")
        top = drawing.layout.create_cell("top")
        top.insert(db.CellInstArray(good.cell_index(), db.Trans(db.Point(0, 0))))
        top.insert(db.CellInstArray(bare.cell_index(), db.Trans(db.Point(12000, 0))))
        output = self.assert_fails(drawing.write(self.path("two.gds")))
        lines = self.breaches(output)
        self.assertTrue(lines, output)
        self.assertTrue(all(": array_bare: guard ring breach" in line for line in lines), output)
        self.assertIn("array_good: closed p+ tap ring on vss", output)

    def test_no_ring_fails(self):
        drawing = Drawing()
        drawing.array("array")
        self.assert_fails(drawing.write(self.path("no_ring.gds")), words=["no p+ tap loop around the array"])

    # input files
    def test_missing_file_fails(self):
        self.assert_fails(self.path("absent.gds"), words=["no such file"])

    def test_garbled_file_fails(self):
        path = self.path("garbled.gds")
        with open(path, "w") as stream:
            stream.write("this is a text file, not a layout\n")
        self.assert_fails(path, words=["not a GDS file"])

    def test_truncated_file_fails(self):
        whole = drawn(self.path("whole.gds"))
        path = self.path("truncated.gds")
        with open(whole, "rb") as source, open(path, "wb") as target:
            target.write(source.read(120))
        self.assert_fails(path, words=["unreadable GDS"])

    def test_no_marked_cell_fails(self):
        drawing = Drawing()
        drawing.ring(drawing.array("array", marked=False))
        self.assert_fails(drawing.write(self.path("unmarked.gds")), words=["no cell is marked as a matched array"])

    def test_one_failing_file_of_several_fails(self):
        first = drawn(self.path("first.gds"))
        drawing = Drawing()
        drawing.array("array")
        bad = drawing.write(self.path("bad.gds"))
        last = drawn(self.path("last.gds"))
        output = self.assert_fails(first, bad, last, words=["1 of 3 files fail"])
        self.assertEqual(output.count("closed p+ tap ring on vss"), 2, output)
        self.assertTrue(all(line.startswith(bad + ": ") for line in self.failures(output)), output)

    def test_no_argument_prints_usage(self):
        status, output = self.run_rule()
        self.assertEqual(status, 2, output)
        self.assertIn("usage:", output)


if __name__ == "__main__":
    unittest.main(verbosity=2)
