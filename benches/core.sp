faiga core bandwidth at the top code, inside the macro's blocks and load
.include ../circuits/faiga.spice
.include rig.spice
.include code.spice
.param code=31
vpd pd 0 0
vsigp srcp cm dc 0 ac 0.5
vsign srcn cm dc 0 ac -0.5

.control
set num_threads=1
save inp inn outp outn
ac dec 100 100meg 100g
let h = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gain_1g find h at=1g
let level = gain_1g-3
meas ac bw when h=level fall=1 from=1g
let bw_top_ghz = bw/1e9
echo "gain_top_db = $&gain_1g"
echo "bw_top_ghz = $&bw_top_ghz"
.endc
.end
