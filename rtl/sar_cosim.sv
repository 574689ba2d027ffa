// SAR control for d_cosim

/* verilator lint_off ASCRANGE */

module sar_cosim (
    input  logic [0:2]   in,
    output logic [0:24]  out_front,
    output logic [0:24]  out_back
);
    logic [0:49] out;

    // Map the d_cosim ports
    // d_cosim numbers each vector from its leftmost bit, so the ranges
    // ascend to keep d_cosim position k equal to in[k] and out[k]. The
    // outputs are split in two ports indexed from 0 because the ngspice
    // shim tests output bits with a 32-bit shift from bit 0 of the port.
    sar_ctrl core (
        .CLK    (in[0]),
        .RST_N  (in[1]),
        .CMP    (in[2]),
        .SAMPLE (out[0]),
        .TE     (out[1]),
        .STROBE (out[2]),
        .DONE   (out[3]),
        .DATA   ({out[13], out[12], out[11], out[10], out[9],
                  out[8], out[7], out[6], out[5], out[4]}),
        .PH     ({out[22], out[21], out[20], out[19], out[18],
                  out[17], out[16], out[15], out[14]}),
        .PL     ({out[31], out[30], out[29], out[28], out[27],
                  out[26], out[25], out[24], out[23]}),
        .NH     ({out[40], out[39], out[38], out[37], out[36],
                  out[35], out[34], out[33], out[32]}),
        .NL     ({out[49], out[48], out[47], out[46], out[45],
                  out[44], out[43], out[42], out[41]})
    );

    assign out_front = out[0:24];
    assign out_back  = out[25:49];
endmodule
