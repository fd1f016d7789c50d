* {{ name }}: three current-starved inverters in a loop, the PMOS starving devices mirrored from a VIN-driven bias branch of its own sizes
* written by python -m sesringsizer netlist from {{ design_file }} and templates/csring3.spice.j2

.subckt csring3 VIN PH0 PH1 PH2 VDDR VSS
XNB VBP VIN VSS VSS {{ nbias.device }} w={{ nbias.w_um }} l={{ nbias.l_um }} ad={{ nbias.ad }} as={{ nbias.as }} pd={{ nbias.pd }} ps={{ nbias.ps }}
XPB VBP VBP VDDR VDDR {{ pbias.device }} w={{ pbias.w_um }} l={{ pbias.l_um }} ad={{ pbias.ad }} as={{ pbias.as }} pd={{ pbias.pd }} ps={{ pbias.ps }}
{%- for stage in stages %}
XNS{{ stage.index }} NS{{ stage.index }} VIN VSS VSS {{ nstarve.device }} w={{ nstarve.w_um }} l={{ nstarve.l_um }} ad={{ nstarve.ad }} as={{ nstarve.as }} pd={{ nstarve.pd }} ps={{ nstarve.ps }}
XN{{ stage.index }} {{ stage.phase }} {{ stage.previous }} NS{{ stage.index }} VSS {{ nmos.device }} w={{ nmos.w_um }} l={{ nmos.l_um }} ad={{ nmos.ad }} as={{ nmos.as }} pd={{ nmos.pd }} ps={{ nmos.ps }}
XP{{ stage.index }} {{ stage.phase }} {{ stage.previous }} PS{{ stage.index }} VDDR {{ pmos.device }} w={{ pmos.w_um }} l={{ pmos.l_um }} ad={{ pmos.ad }} as={{ pmos.as }} pd={{ pmos.pd }} ps={{ pmos.ps }}
XPS{{ stage.index }} PS{{ stage.index }} VBP VDDR VDDR {{ pstarve.device }} w={{ pstarve.w_um }} l={{ pstarve.l_um }} ad={{ pstarve.ad }} as={{ pstarve.as }} pd={{ pstarve.pd }} ps={{ pstarve.ps }}
{%- endfor %}
.ends csring3
