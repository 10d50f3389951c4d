import json
import sys
from pathlib import Path

from vela import kit as kits
from vela.context import context as make_context
from vela.variation.sensitivity import delay as delay_sensitivity


# A planted fault between the stored sigma results and the Liberty writer takes
# effect here in seconds, where a fresh vela sensitivity would cost a full run.
def main(folder, corner_name):
    kit = kits.Kit()
    stored = sorted((Path(folder) / corner_name).glob("*.sigma.json"))
    if not stored:
        raise SystemExit(f"rewrite_sigma: no sigma results in {Path(folder) / corner_name}")
    for path in stored:
        sigma = json.loads(path.read_text())
        cell = sigma["cell"]
        result = json.loads((path.parent / f"{cell}.json").read_text())
        context = make_context(kit, corner_name, cell, "extracted", 1)
        delay_sensitivity.write_library(kit, context, result, sigma, path.parent / f"{cell}.lib",
                                        Path(context.build) / "readback" / corner_name / f"{cell}.sigma.lib")
        print(f"rewrote {path.parent / f'{cell}.lib'} from {path.name}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: rewrite_sigma.py FOLDER CORNER")
    main(*sys.argv[1:])
