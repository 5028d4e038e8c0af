"""Widths of the hand-sized devices, recomputed from the gm/ID tables."""

import importlib
import pkgutil

from gmid import lookup


def rows():
    """Collect ROWS from every gmid/size_*.py module, in name order."""
    import gmid
    collected = []
    for info in sorted(pkgutil.iter_modules(gmid.__path__), key=lambda item: item.name):
        if info.name.startswith("size_"):
            collected.extend(importlib.import_module("gmid." + info.name).ROWS)
    return collected


def main():
    print("{:<22} {:<10} {:<13} {:>9} {:>6} {:>6} {:>5} {:>8} {:>6}".format(
        "cell", "device", "model", "id_uA", "gm/ID", "L_um", "VDS", "W_um", "VGS"))
    for cell, name, model, current, gm_id, length, vds in rows():
        point = lookup.at_gm_id(model, gm_id, length, vds)
        width = current / point["id_w"]
        print("{:<22} {:<10} {:<13} {:>9.2f} {:>6.1f} {:>6.2f} {:>5.2f} {:>8.2f} {:>6.3f}".format(
            cell, name, model, current * 1e6, gm_id, length, vds, width, point["vgs"]))


if __name__ == "__main__":
    main()
