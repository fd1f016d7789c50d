* {{ name }}: differential pair with output current steering, sense-resistor common-mode loop and offset servo
* written by python -m sesringsizer netlist from {{ design_file }} and templates/vga.spice.j2
{%- macro mos(name, d, g, s, b, part, suffix="") %}
X{{ name }}{{ suffix }} {{ d }} {{ g }} {{ s }} {{ b }} {{ part.device }} w={{ part.w_um }} l={{ part.l_um }} ad={{ part.ad }} as={{ part.as }} pd={{ part.pd }} ps={{ part.ps }}
{%- endmacro %}
{%- macro copies(name, d, g, s, b, part) %}
{%- for k in range(part.count) %}{{ mos(name, d, g, s, b, part, "_" ~ k if part.count > 1 else "") }}{% endfor %}
{%- endmacro %}

.subckt vga INP INN OUTP OUTN VCM ICTRL VDDA VSS
* bias branch and its mirrors
XRBIAS VDDA NB VSS {{ rbias.device }} w={{ rbias.w_um }} l={{ rbias.l_um }}
{{- copies("B", "NB", "NB", "VSS", "VSS", bias) }}
{{- copies("T", "S", "NB", "VSS", "VSS", tail) }}
{{- copies("K", "X", "NB", "VSS", "VSS", sink) }}
{{- copies("C", "CT", "NB", "VSS", "VSS", cmtail) }}
{{- copies("AT", "SA", "NB", "VSS", "VSS", auxtail) }}
{%- for k in range(inttail.count) %}
{%- set top = "TI" if k == 0 else "TI" ~ k %}
{%- set bottom = "VSS" if k == inttail.count - 1 else "TI" ~ (k + 1) %}
{{- mos("IT", top, "NB", bottom, "VSS", inttail, k) }}
{%- endfor %}

* steering control: ICTRL sets the gate of the output-side steering devices
{{- copies("RA", "ICTRL", "ICTRL", "X", "VSS", replica) }}
{{- copies("RB", "VDDA", "VCM", "X", "VSS", replica) }}
{{- copies("RC", "X", "X", "VSS", "VSS", clamp) }}

* input pair
{{- copies("P1", "DN", "INP", "S", "VSS", pair) }}
{{- copies("P2", "DP", "INN", "S", "VSS", pair) }}

* steering to the outputs and to the supply
{{- copies("S1", "OUTN", "ICTRL", "DN", "VSS", steer) }}
{{- copies("S2", "VDDA", "VCM", "DN", "VSS", steer) }}
{{- copies("S3", "OUTP", "ICTRL", "DP", "VSS", steer) }}
{{- copies("S4", "VDDA", "VCM", "DP", "VSS", steer) }}

* current-source loads
{{- copies("LP", "OUTP", "PG", "VDDA", "VDDA", load) }}
{{- copies("LN", "OUTN", "PG", "VDDA", "VDDA", load) }}

* common-mode sense and loop, compensated from the load gates to both outputs
XR1 OUTP MID VSS {{ rsense.device }} w={{ rsense.w_um }} l={{ rsense.l_um }}
XR2 OUTN MID VSS {{ rsense.device }} w={{ rsense.w_um }} l={{ rsense.l_um }}
{{- copies("M1", "DM", "MID", "CT", "VSS", cmpair) }}
{{- copies("M2", "PG", "VCM", "CT", "VSS", cmpair) }}
{{- copies("M3", "DM", "DM", "VDDA", "VDDA", cmload) }}
{{- copies("M4", "PG", "DM", "VDDA", "VDDA", cmload) }}
XCP PG OUTP {{ ccomp.device }} w={{ ccomp.w_um }} l={{ ccomp.l_um }}
XCN PG OUTN {{ ccomp.device }} w={{ ccomp.w_um }} l={{ ccomp.l_um }}

* offset servo: integrator on the outputs and the current it feeds back
{{- copies("I1", "DI", "OUTP", "TI", "VSS", intpair) }}
{{- copies("I2", "Y", "OUTN", "TI", "VSS", intpair) }}
{{- copies("I3", "DI", "DI", "VDDA", "VDDA", intload) }}
{{- copies("I4", "Y", "DI", "VDDA", "VDDA", intload) }}
{{- copies("CY", "VSS", "Y", "VSS", "VSS", intcap) }}
{{- copies("A1", "OUTP", "Y", "SA", "VSS", aux) }}
{{- copies("A2", "OUTN", "VCM", "SA", "VSS", aux) }}
.ends vga
