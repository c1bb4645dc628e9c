"""Writes a layout straight to GDS with the kit's layer numbers."""
import datetime

import gdstk

from agdomi.layout.layers import LABELS, LAYERS

STAMP = datetime.datetime(2000, 1, 1)


def build_cell(layout):
    cell = gdstk.Cell(layout.name)
    for shape in layout.shapes:
        corner0 = (shape.x0 / 1000, shape.y0 / 1000)
        corner1 = (shape.x1 / 1000, shape.y1 / 1000)
        for number, datatype in LAYERS[shape.layer].gds:
            cell.add(gdstk.rectangle(corner0, corner1, layer=number, datatype=datatype))
    for label in layout.labels:
        (text_layer, text_type), (pin_layer, pin_type) = LABELS[label.layer]
        x0, y0, x1, y1 = (value / 1000 for value in label.box)
        cell.add(gdstk.Label(label.text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=text_layer,
                             texttype=text_type))
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=pin_layer, datatype=pin_type))
    return cell


def write_gds(layout, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(build_cell(layout))
    library.write_gds(path, timestamp=STAMP)
