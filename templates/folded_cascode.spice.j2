* {{ generated }}
* Folded-cascode OTA on {{ kit }}: NMOS pair and tail, PMOS folding sources and cascodes, NMOS cascodes
* over a wide-swing NMOS cascode mirror that turns the output single ended.
* IBIAS takes the bias current into the NMOS diode MB1. Every other bias voltage comes from a stack on a
* copy of that current: VBP from the PMOS diode MB3, and each cascode gate from a diode copy of its
* cascode (MB6, MB8) over a device in the triode region (MB5, MB9) that sets the room of the source below.
.subckt folded_cascode INP INN OUT VDD VSS IBIAS
* bias diode and its copies
XMB1 IBIAS IBIAS VSS VSS {{ d.MB1 }}
XMB2 VBP IBIAS VSS VSS {{ d.MB2 }}
XMB4 VBPC IBIAS VSS VSS {{ d.MB4 }}
* folding-source gate
XMB3 VBP VBP VDD VDD {{ d.MB3 }}
* PMOS cascode gate stack
XMB5 PSTACK VBPC VDD VDD {{ d.MB5 }}
XMB6 VBPC VBPC PSTACK VDD {{ d.MB6 }}
* NMOS cascode gate stack on a PMOS copy of VBP
XMB7 VBNC VBP VDD VDD {{ d.MB7 }}
XMB8 VBNC VBNC NSTACK VSS {{ d.MB8 }}
XMB9 NSTACK VBNC VSS VSS {{ d.MB9 }}
* tail and input pair
XM0 TAIL IBIAS VSS VSS {{ d.M0 }}
XM1 X1 INP TAIL VSS {{ d.M1 }}
XM2 X2 INN TAIL VSS {{ d.M2 }}
* folding sources and PMOS cascodes
XM3 X1 VBP VDD VDD {{ d.M3 }}
XM4 X2 VBP VDD VDD {{ d.M4 }}
XM5 Y1 VBPC X1 VDD {{ d.M5 }}
XM6 OUT VBPC X2 VDD {{ d.M6 }}
* NMOS cascodes and the mirror, its diode taken at Y1 over the cascode
XM7 Y1 VBNC Z1 VSS {{ d.M7 }}
XM8 OUT VBNC Z2 VSS {{ d.M8 }}
XM9 Z1 Y1 VSS VSS {{ d.M9 }}
XM10 Z2 Y1 VSS VSS {{ d.M10 }}
.ends folded_cascode
