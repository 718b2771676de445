// taphase_cal for ngspice d_cosim

// vlnggen reorders named ports, so the logic sees one input and one output vector. d_cosim
// takes the first node of each instance list as the vector's most significant bit.
module taphase_cal_cosim (
    input  logic [3:0] digital_in,
    output logic [9:0] digital_out
);

    taphase_cal cal (
        .clk_ref(digital_in[3]),
        .rst_n  (digital_in[2]),
        .start  (digital_in[1]),
        .clk_osc(digital_in[0]),
        .code   (digital_out[9:3]),
        .en     (digital_out[2]),
        .done   (digital_out[1]),
        .err    (digital_out[0])
    );

endmodule
