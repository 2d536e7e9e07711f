# Design of the read column

MP1 connects vdd_read to node A while the row enable v_readb is asserted (low). The stored resistance, one of 16 levels from 5 to 20 kOhm, lies between node A (pin mem_a) and node B (pin mem_b). MN1 sinks the first-stage current from node B with its gate at v_read. MN2 has its gate on node B, its source on vss and its drain on the bitline bl, and it sits in an isolated p-well pocket (nBuLay under the pocket, an NWell guard ring tied to vdd_read) whose body is the separate terminal body. A larger resistance lowers node B, so the bitline current falls by one step for each 1 kOhm level.

MN1's gate is tied to v_read in every row. Each row has a row driver of two sg13_hv_nmos devices. The clear device, from node B to vss with its gate on the row enable, holds node B at vss while the row is deasserted and is off while it is read. A deasserted row therefore has MP1 off, nodes A and B at vss and MN2 off, whatever v_read is, also at power-up with v_read at 0 V. The compensation device has its gate on v_read and its source and drain on the row enable, at MN1's length and about a third of MN1's width. MN1 moves from zero V_DS to saturation as the row is asserted, so part of its channel charge leaves v_read, and the channel of the compensation device, which forms as the enable falls, takes up that charge. The column read_column holds eight rows on one bitline and a replica column that times the strobe.

The replica is a read stage with its own row driver on rep_readb, whose resistance is a kit rppd of 20 kOhm (0.5 by 39.11 um, bar 0), the slowest level. Its MN2 has drain and source on vss and only loads node B. Node B also carries the gate load, sg13_hv_pmos devices of 8/4 um with source, drain and well on vdd_read, so that the rppd times this load carries most of the strobe delay. A detector inverter on node B and a NOR2 with rep_readb give det, and a chain of strobe_delay stages (a NAND2 with rep_read, then a NOR2 with rep_readb) adds the guard band and drives strobe. Every gate of the path is reset by rep_readb, so strobe is low while rep_readb is deasserted and the chain holds no state from the previous read. A read asserts one row enable and rep_readb together, the quantiser samples bl on the rising strobe, and both enables are deasserted. Both enables must then stay deasserted for at least 30 ns before the next read, the largest recovery time over the corners of the specification (slow, 85 C). The replica's node B is cleared through the row driver's 1/0.45 um device under six gate loads, and a read that starts earlier gets an early strobe. The rppd follows the kit's resistor corners (bcs and wcs), while the stored resistance does not, so the guard band covers the low rppd (bcs) and most of all the low rppd with slow transistors at 1.26 V, where the row settles late and the strobe comes early. The chain's delay follows the transistors, so its three stages carry that guard band.

| port | direction | function |
|---|---|---|
| vdd_read | supply | read supply, 1.2 V +/- 5 % |
| vss | ground | |
| v_read | analog input | MN1 gate bias of every row (1.01 V at the present sizing), fed from its bias source through 20 kOhm (rvread) with 0.5 pF from the pin to vss (cvread) |
| v_readb0 to v_readb7 | input | row enables, active low |
| rep_readb | input | replica enable, active low, asserted together with the row enable |
| mem_a0 to mem_a7, mem_b0 to mem_b7 | analog | the two pins of each row's stored resistance |
| bl | analog output | bitline, terminated by the quantiser input (0.3 V behind 10 kOhm in every testbench) and loaded by at most 100 fF (cbl) |
| body | analog input | MN2 body of every row and of the replica, 0 V unless trimmed |
| strobe | output | rises when the read row's current has settled, low while rep_readb is deasserted |

The source of v_read and the bitline load are parameters of every corner of the specification. The DC testbenches draw no current through rvread and leave both out.

The sizing of the read stage and row driver in design/sizing.tcl is written by `pausense size` (MP1 4/0.5 um, MN1 6/6 um, MN2 8/4 um, V_READ 1.01 V, clear device 1/0.45 um, compensation device 2.28/6 um), and doc/sizing.md gives the corrections, batches, refinement, acceptance on the column and mismatch runs of the search that chose it. The replica and the chain in design/replica.tcl (6 load devices of 8/4 um, three chain stages) are written by `pausense strobe`. Every reader of the sizing (pausense netlist and strobe, the layout scripts) takes both files. The column is signed at this sizing, and the document Verification of the read column, section "Signed figures", gives its figures from the run of `make signoff` that the datasheet names.
