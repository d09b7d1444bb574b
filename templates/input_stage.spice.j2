* {{ generated }}
* Rail-to-rail input stage: complementary pairs whose rail currents meet in the minimum-current selector.
* NS1 and NS2 take the N pair's drain currents, PS1 and PS2 give the P pair's. ITAIL, IBN and IBC take
* currents that follow the bias code. The replicas, the sense mirrors and the selector run at a fraction of
* the tail current.
.subckt input_stage INP INN VDD VSS NS1 NS2 PS1 PS2 ITAIL IBN IBC
* tail bias
XMBT ITAIL ITAIL VSS VSS {{ d.MBT }}
XMTN TN ITAIL VSS VSS {{ d.MTN }}
XMBTP BP ITAIL VSS VSS {{ d.MBTP }}
XMBP BP BP VDD VDD {{ d.MBP }}
* input pairs
XMN1 NS1 INP TN VSS {{ d.MN1 }}
XMN2 NS2 INN TN VSS {{ d.MN2 }}
XMP1 PS1 INP TP VDD {{ d.MP1 }}
XMP2 PS2 INN TP VDD {{ d.MP2 }}
* N rail current from a replica pair, into IN1 with a floor
XMRTN TRN ITAIL VSS VSS {{ d.MRTN }}
XMRN1 RN INP TRN VSS {{ d.MRN1 }}
XMRN2 RN INN TRN VSS {{ d.MRN2 }}
XMSP RN RN VDD VDD {{ d.MSP }}
XMSPO IN1 RN VDD VDD {{ d.MSPO }}
XMFL IN1 BP VDD VDD {{ d.MFL }}
* P rail current from a replica pair, out of IN2
XMRTP TRP BP VDD VDD {{ d.MRTP }}
XMRP1 RP INP TRP VDD {{ d.MRP1 }}
XMRP2 RP INN TRP VDD {{ d.MRP2 }}
XMSN RP RP VSS VSS {{ d.MSN }}
XMSNO IN2 RP VSS VSS {{ d.MSNO }}
* minimum-current selector
XSEL IN1 IN2 OUT VDD VSS IBN IBC minsel
* P tail from a diode that carries the P rail current less the minimum, scaled up to the tail
XMOD OUT OUT VDD VDD {{ d.MOD }}
XMOX X OUT VDD VDD {{ d.MOX }}
XMSNX X RP VSS VSS {{ d.MSNX }}
XMPD X X VDD VDD {{ d.MPD }}
XMTP TP X VDD VDD {{ d.MTP }}
.ends input_stage
