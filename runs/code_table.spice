* Brisk-Strip code table: the die's peaking code at a corner
*-------------------------------------------------------------------------------
* code_table.spice  pk_die and rc_die from the kit's passives
*-------------------------------------------------------------------------------
* Run by `make modes` through runs/records.toml at every corner and crossing.

.include ../benches/die_code.spice

.csparam pk_die_value = {pk_die}
.csparam rc_die_value = {rc_die}

Rload    VDD  0  1k
Vsupply  VDD  0  {vdd}

.control
set noaskquit
op
let code_table = pk_die_value
let rc_die = rc_die_value
print code_table rc_die
.endc
.end
