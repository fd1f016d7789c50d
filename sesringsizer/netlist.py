from pathlib import Path

import jinja2

from sesringsizer.rules import diffusion
from sesringsizer import vga
from sesringsizer.design import ROOT, load, topology_of

STAGES = 3


def shown(design_file):
    try:
        return Path(design_file).resolve().relative_to(ROOT)
    except ValueError:
        return Path(design_file).name


def render(design_file, template=None):
    return render_design(load(design_file), shown(design_file), template)


def render_design(design, source, template=None):
    topology = topology_of(design)
    if topology.get("amplifier"):
        return vga.render(design, source, template or topology["template"])
    template = template or topology["template"]
    devices = {kind: design[kind] | diffusion(design[kind]["w_um"])
               for kind in [*topology["devices"], *topology.get("copies", {})]}
    stages = [{"index": n, "phase": f"PH{n}", "previous": f"PH{(n - 1) % STAGES}"} for n in range(STAGES)]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template(template).render(name=design["name"], design_file=source, stages=stages, **devices)


def span(design_file):
    design = load(design_file)
    if topology_of(design).get("amplifier"):
        return vga.bias_include(design, shown(design_file))
    return (f"* span of {design['name']}, written by python -m sesringsizer netlist from {shown(design_file)}\n"
            f".param vin_lo={design['span']['vin_lo']} vin_hi={design['span']['vin_hi']}\n")


def write(design_file, out, span_out):
    written = []
    for path, text in ((out, render(design_file)), (span_out, span(design_file))):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written
