// the mapping check reads the pad attribute of each port as the cell it must land on
module pad_ring (
    (* pad = "sg13g2_IOPadIn" *)         input  wire drive,
    (* pad = "sg13g2_IOPadIn" *)         input  wire value,
    (* pad = "sg13g2_IOPadOut16mA" *)    output wire mismatch,
    (* pad = "sg13g2_IOPadTriOut30mA" *) output wire bus,
    (* pad = "sg13g2_IOPadInOut30mA" *)  inout  wire data
);

    assign data = drive ? value : 1'bz;
    assign bus = drive ? ~value : 1'bz;

    // the pad is read back whether or not it is driven
    assign mismatch = drive & (data ^ value);

endmodule
