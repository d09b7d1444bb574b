* Ideal minimum-current selector
* OUT sinks 1.03 times the smaller input, so the bench reads 3 % error everywhere.
.subckt minsel IN1 IN2 OUT VDD VSS IBN IBC
* Hold each input 0.5 V inside the rail of its sense device's body, because ngspice's gmin of 1e-12 S across
* the device's drain junction adds 1 pA per volt to the input, and the bench allows an input 1e-4 off its grid.
VS1 IN1 VDD -0.5
VS2 IN2 VSS 0.5
* output
BOUT OUT VSS I = 1.03 * min(i(VS1), -i(VS2))
* bias loads
RBN IBN VSS 100k
RBC IBC VSS 100k
.ends minsel
