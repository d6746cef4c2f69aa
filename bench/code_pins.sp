* -----------------------------------------------------------------------------
* code_pins.sp  logic supply, static trim codes and bias-tree clients
* -----------------------------------------------------------------------------
* VDDL comes from its regulator through 10 Ohm. Each code pin is driven to
* VDDL or VSS through 1 kOhm, about a logic cell's output resistance, and
* follows VDDL, so with the logic supply at 0 V every pin sits at 0 V too.
.subckt code_pins VDDL VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 supply=1.8 code=0
.param word = {code < 0 ? code + 128 : code}
vlogic logic VSS dc {supply}
rlogic logic VDDL 10
ebit0  bit0 VSS VDDL VSS {floor(word / 1) - 2 * floor(word / 2)}
ebit1  bit1 VSS VDDL VSS {floor(word / 2) - 2 * floor(word / 4)}
ebit2  bit2 VSS VDDL VSS {floor(word / 4) - 2 * floor(word / 8)}
ebit3  bit3 VSS VDDL VSS {floor(word / 8) - 2 * floor(word / 16)}
ebit4  bit4 VSS VDDL VSS {floor(word / 16) - 2 * floor(word / 32)}
ebit5  bit5 VSS VDDL VSS {floor(word / 32) - 2 * floor(word / 64)}
ebit6  bit6 VSS VDDL VSS {floor(word / 64) - 2 * floor(word / 128)}
rbit0  bit0 TRIM0 1k
rbit1  bit1 TRIM1 1k
rbit2  bit2 TRIM2 1k
rbit3  bit3 TRIM3 1k
rbit4  bit4 TRIM4 1k
rbit5  bit5 TRIM5 1k
rbit6  bit6 TRIM6 1k
.ends code_pins

* Current trim code on the ITRIM pins, at VDDL levels through 1 kOhm like
* the VREF code, following VDDL
.subckt icode_pins VDDL VSS ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 ITRIM5 code=0
.param word = {code < 0 ? code + 64 : code}
ebit0  bit0 VSS VDDL VSS {floor(word / 1) - 2 * floor(word / 2)}
ebit1  bit1 VSS VDDL VSS {floor(word / 2) - 2 * floor(word / 4)}
ebit2  bit2 VSS VDDL VSS {floor(word / 4) - 2 * floor(word / 8)}
ebit3  bit3 VSS VDDL VSS {floor(word / 8) - 2 * floor(word / 16)}
ebit4  bit4 VSS VDDL VSS {floor(word / 16) - 2 * floor(word / 32)}
ebit5  bit5 VSS VDDL VSS {floor(word / 32) - 2 * floor(word / 64)}
rbit0  bit0 ITRIM0 1k
rbit1  bit1 ITRIM1 1k
rbit2  bit2 ITRIM2 1k
rbit3  bit3 ITRIM3 1k
rbit4  bit4 ITRIM4 1k
rbit5  bit5 ITRIM5 1k
.ends icode_pins

* Bias-tree clients
* Each IBIAS pin feeds a PMOS diode, the top of a regulator's bias tree, from
* a client supply of its own. i(v.XNAME.voutK) reads output K's current.
* The client supplies rise with VDD's 10 us ramp in a transient, since a
* client powered before Ankor charges its pin through its own diode.
.subckt clients IBIAS0 IBIAS1 IBIAS2 IBIAS3 VSS supply=3.3 rise=10u
vclient0 client0 VSS    dc {supply} pwl(0 0 {rise} {supply})
vclient1 client1 VSS    dc {supply} pwl(0 0 {rise} {supply})
vclient2 client2 VSS    dc {supply} pwl(0 0 {rise} {supply})
vclient3 client3 VSS    dc {supply} pwl(0 0 {rise} {supply})
xdiode0  tree0 tree0 client0 client0 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xdiode1  tree1 tree1 client1 client1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xdiode2  tree2 tree2 client2 client2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xdiode3  tree3 tree3 client3 client3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
vout0    tree0 IBIAS0 dc 0
vout1    tree1 IBIAS1 dc 0
vout2    tree2 IBIAS2 dc 0
vout3    tree3 IBIAS3 dc 0
.ends clients
