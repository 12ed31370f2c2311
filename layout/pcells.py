# Runs inside KLayout: klayout -zz -r layout/pcells.py -rd specs=FILE -rd out=FILE
import json

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
holder = layout.create_cell("pcells")

with open(specs) as handle:  # noqa: F821 (set by -rd)
    wanted = json.load(handle)

# One PCell at a time: the kit's library is not safe to evaluate in parallel.
for name, spec in sorted(wanted.items()):
    variant = layout.create_cell(spec["pcell"], "SG13_dev", spec["params"])
    if variant is None:
        raise SystemExit(f"SG13_dev has no PCell {spec['pcell']}")
    frozen = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    frozen.name = name
    holder.insert(pya.CellInstArray(frozen.cell_index(), pya.Trans()))

layout.cleanup()
layout.write(out)  # noqa: F821
