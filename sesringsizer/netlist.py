from pathlib import Path

import jinja2

from layout.rules import diffusion
from sesringsizer.design import ROOT, load

STAGES = 3


def render(design_file, template="templates/ring3.spice.j2"):
    design = load(design_file)
    devices = {kind: design[kind] | diffusion(design[kind]["w_um"]) for kind in ("nmos", "pmos")}
    stages = [{"index": n, "phase": f"PH{n}", "previous": f"PH{(n - 1) % STAGES}"} for n in range(STAGES)]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    try:
        shown = Path(design_file).resolve().relative_to(ROOT)
    except ValueError:
        shown = Path(design_file).name
    return environment.get_template(template).render(name=design["name"], design_file=shown, stages=stages, **devices)


def write(design_file, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(design_file))
    return out
