"""Guard-ring check of every built cell."""

import glob
import os
import sys

from curmulti.checks import guard_rings


def has_ring(path):
    """Tell whether a GDS holds a ring, closed or open.

    A closed ring is a tap polygon with a hole. An open one shows as tap on all four sides of
    the devices, within the check's search margin. Raise CheckError when the file can't be
    read.
    """
    layout = guard_rings.read_layout(path)
    margin = guard_rings.whole_units(guard_rings.SEARCH_MARGIN_UM, layout.dbu, "search margin")
    for top in layout.top_cells():
        guard_rings.within_reach(layout, top, path)
        shapes = guard_rings.Shapes(layout, top)
        if any(polygon.holes() for polygon in shapes["tap"].each()):
            return True

        # Look for tap on every side of the diffusion, or of the poly where there is none
        devices = shapes["diff"] if not shapes["diff"].is_empty() else shapes["poly"]
        if not devices.is_empty() and len(guard_rings.sides_with_tap(
                shapes, devices.bbox(), margin)) == 4:
            return True
    return False


def run(outdir):
    """Check every cell under outdir that has a region list; return the count of failures."""
    layouts = sorted(glob.glob(os.path.join(outdir, "gds", "*.gds")))
    lists = {os.path.basename(path)[:-len(".toml")]: path
             for path in glob.glob(os.path.join(outdir, "regions", "*.toml"))}
    if not lists:
        print(f"check-layout: error: no region list under {outdir}/regions")
        return 1

    # Every region list needs its GDS, and every ring its region list
    failures = 0
    names = {os.path.basename(path)[:-len(".gds")] for path in layouts}
    for name in sorted(set(lists) - names):
        print(f"check-layout: {name}: region list but no GDS")
        failures += 1
    for path in layouts:
        name = os.path.basename(path)[:-len(".gds")]
        if name in lists:
            continue
        try:
            ringed = has_ring(path)
        except guard_rings.CheckError as error:
            print(f"check-layout: {name}: error: {error}")
            failures += 1
            continue
        if ringed:
            print(f"check-layout: {name}: a ring but no region list")
            failures += 1

    # Check each listed cell
    for name in sorted(set(lists) & names):
        print(f"check-layout: {name}", flush=True)
        status = guard_rings.main([os.path.join(outdir, "gds", f"{name}.gds"), lists[name]])
        if status:
            failures += 1
    print(f"check-layout: {len(set(lists) & names)} cells checked, {failures} failed")
    return failures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    outdir = argv[0] if argv else "build"
    return 1 if run(outdir) else 0


if __name__ == "__main__":
    sys.exit(main())
