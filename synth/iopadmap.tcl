yosys -import

if {$argc != 4} {
    error "usage: yosys -c iopadmap.tcl -- LIBRARY DESIGN TOP NETLIST"
}
lassign $argv library design top netlist

# pad cells
read_liberty -lib $library

# design
read_slang $design
hierarchy -check -top $top

# yosys -import renames proc to procs
procs
tribuf
synth -top $top -flatten -noabc

# pads, with enables active high
iopadmap -bits \
    -inpad sg13g2_IOPadIn p2c:pad \
    -outpad sg13g2_IOPadOut16mA c2p:pad \
    -toutpad sg13g2_IOPadTriOut30mA c2p_en:c2p:pad \
    -tinoutpad sg13g2_IOPadInOut30mA c2p_en:p2c:c2p:pad

hierarchy -check -top $top
check -assert
write_json $netlist
