* {{ generated }}
* Minimum-current selector: OUT sinks min(I(IN1), I(IN2)).
* IN1 takes a current fed in, IN2 gives a current drawn out. IBN and IBC take the bias currents.
.subckt minsel IN1 IN2 OUT VDD VSS IBN IBC
* bias generator
XMVB IBN IBN VSS VSS {{ d.MVB }}
* cascode bias from a replica: a diode copy of the cascodes over a diode copy of M2
XMRC IBC IBC RC VSS {{ d.MRC }}
XMRL RC RC VSS VSS {{ d.MRL }}
XMNB VBP IBN VSS VSS {{ d.MNB }}
XMPB VBP VBP VDD VDD {{ d.MPB }}
* translinear loop
XM1 D1 G1 IN2 VSS {{ d.M1 }}
XM2 D2 IBN VB VSS {{ d.M2 }}
XM3 D3 IBN IN2 VSS {{ d.M3 }}
XM4 D4 G1 VB VSS {{ d.M4 }}
* cascodes that hold the loop's drains equal
XMC1 P1 IBC D1 VSS {{ d.MC1 }}
XMC2 IN1 IBC D2 VSS {{ d.MC2 }}
XMC3 OUT IBC D3 VSS {{ d.MC3 }}
XMC4 G1 IBC D4 VSS {{ d.MC4 }}
* cascoded 1:1 mirror from M1 to M4
XM5 A5 P1 VDD VDD {{ d.M5 }}
XM5C P1 VBP A5 VDD {{ d.M5C }}
XM6 A6 P1 VDD VDD {{ d.M6 }}
XM6C G1 VBP A6 VDD {{ d.M6C }}
* VB loop and speed-up device
XM7 VB IN1 VSS VSS {{ d.M7 }}
XM8 VDD IBN G1 VSS {{ d.M8 }}
* loop compensation: Miller capacitor across M7 with its nulling resistor
XCC IN1 CX {{ d.CC }}
XRZ CX VB VSS {{ d.RZ }}
* start-up: MSB, whose gate is on IN2, beats 4/3 of MSA, whose gate is on VB, only while M3 carries 4/3 of M2's
* current or more, the state with M1 and M4 off that power-up can leave. N then rises, MSI pulls N2 down, and MSU
* pulls G1 up until M1 conducts.
XMST SS VBP VDD VDD {{ d.MST }}
XMSA SA VB SS VDD {{ d.MSA }}
XMSB N IN2 SS VDD {{ d.MSB }}
XMSD SA SA VSS VSS {{ d.MSD }}
XMSM N SA VSS VSS {{ d.MSM }}
XMSI N2 N VSS VSS {{ d.MSI }}
XMSL N2 VBP VDD VDD {{ d.MSL }}
XMSU G1 N2 VDD VDD {{ d.MSU }}
.ends minsel
