* {{ name }}: three two-device delay cells in a loop
* written by python -m sesringsizer netlist from {{ design_file }} and templates/ring3.spice.j2

.subckt ring3 VIN PH0 PH1 PH2 VDDR VSS
{%- for stage in stages %}
XN{{ stage.index }} {{ stage.phase }} VIN VSS VSS {{ nmos.device }} w={{ nmos.w_um }} l={{ nmos.l_um }} ad={{ nmos.ad }} as={{ nmos.as }} pd={{ nmos.pd }} ps={{ nmos.ps }}
XP{{ stage.index }} {{ stage.phase }} {{ stage.previous }} VDDR VDDR {{ pmos.device }} w={{ pmos.w_um }} l={{ pmos.l_um }} ad={{ pmos.ad }} as={{ pmos.as }} pd={{ pmos.pd }} ps={{ pmos.ps }}
{%- endfor %}
.ends ring3
