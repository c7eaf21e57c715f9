"""Writes a laygo2 design to GDS through gdstk (laygo2's own writer needs gdspy)."""

import gdstk

from prism import tech
from prism.layout.frame import boxes_by_layer


def write(design, path, cell_name=None):
    shapes, labels = boxes_by_layer(design)
    library = gdstk.Library(name="prism_rails", unit=1e-6, precision=1e-9)
    cell = library.new_cell(cell_name or design.name)
    for layer, boxes in shapes.items():
        number, datatype = tech.gds_layer(layer)
        for x0, y0, x1, y1 in boxes:
            if x1 <= x0 or y1 <= y0:
                raise ValueError(f"{design.name}: empty rectangle on {layer} at {(x0, y0)}")
            cell.add(gdstk.rectangle((x0 * tech.UNIT, y0 * tech.UNIT), (x1 * tech.UNIT, y1 * tech.UNIT),
                                     layer=number, datatype=datatype))
    for layer, text, (x, y) in labels:
        number, texttype = tech.gds_layer(layer)
        cell.add(gdstk.Label(text, (x * tech.UNIT, y * tech.UNIT), layer=number, texttype=texttype))
    library.write_gds(str(path))
    return path
