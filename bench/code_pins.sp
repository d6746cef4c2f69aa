* -----------------------------------------------------------------------------
* code_pins.sp  logic supply and a static trim code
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
