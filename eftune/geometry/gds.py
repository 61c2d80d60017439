import gdstk

from eftune.geometry.layers import DRAWING, LABEL


def write_gds(cell, path):
    library = gdstk.Library(name="eftune", unit=1e-6, precision=1e-9)
    top = library.new_cell(cell.name)

    for rect in cell.rects:
        if rect.layer == "pwell":
            continue
        layer, datatype = DRAWING[rect.layer]
        top.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                                layer=layer, datatype=datatype))

    for label in cell.labels:
        (text_layer, text_type), (pin_layer, pin_type) = LABEL[label.layer]
        centre = ((label.x0 + label.x1) / 2000, (label.y0 + label.y1) / 2000)
        top.add(gdstk.rectangle((label.x0 / 1000, label.y0 / 1000), (label.x1 / 1000, label.y1 / 1000),
                                layer=pin_layer, datatype=pin_type))
        top.add(gdstk.Label(label.text, centre, layer=text_layer, texttype=text_type))

    library.write_gds(str(path))
