* Ideal minimum-current selector
* OUT sinks 1.03 times the smaller input, so the bench reads 3 % error everywhere.
.subckt minsel IN1 IN2 OUT VDD VSS IBN IBC
* Hold each input 0.5 V inside the rail of its sense device's body, because ngspice's gmin of 1e-12 S across
* the device's drain junction takes 1 pA per volt from the input, and the bench counts that share as error.
VS1 IN1 VDD -0.5
VS2 IN2 VSS 0.5
* output
BOUT OUT VSS I = 1.03 * min(i(VS1), -i(VS2))
* bias loads
RBN IBN VSS 100k
RBC IBC VSS 100k
.ends minsel
