# Run by tests/test_layout.py as `klayout -zz -r tests/wide_space.py -rd gds=FILE -rd rules=FILE`.
# The kit's wide-line space rules (M1.e, M1.f, Mn.e, Mn.f) on Metal1 to Metal5 of the drawn core:
# a line wider than W (the part that survives sizing by -W/2 and back) needs space S beside
# every other Metal shape over a parallel run of more than L. The kit's deck checks each
# rule as a shielded separation between the layer and its own wide part; there the wide line's
# edge in the layer lies on its edge in the wide part and shields the pair, so a narrow space
# between two lines goes unreported. Here the separation is unshielded. Prints one line per
# rule and metal:
#   RULE count [x,y ...]
import json

import klayout.db as db

METALS = {"1": (8, 0), "2": (10, 0), "3": (30, 0), "4": (50, 0), "5": (67, 0)}

values = json.load(open(rules))["drc_rules"]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()


def dbu(microns):
    return int(round(microns / layout.dbu))


for number, (layer, datatype) in METALS.items():
    index = layout.find_layer(layer, datatype)
    metal = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    metal.merge()
    for rule in ("e", "f"):
        key = f"M1_{rule}" if number == "1" else f"Mn_{rule}"
        space, width, run = values[key], values[key + "_w"], values[key + "_cr"]
        wide = metal.sized(-dbu(width / 2)).sized(dbu(width / 2))
        pairs = metal.separation_check(wide, dbu(space), False, db.Metrics.Euclidian, None,
                                       dbu(run + 0.001), None, False)
        where = sorted({str(pair.to_dtype(layout.dbu).bbox().center()) for pair in pairs.each()})
        print(f"M{number}.{rule} {len(where)} {' '.join(where)}".rstrip(), flush=True)
