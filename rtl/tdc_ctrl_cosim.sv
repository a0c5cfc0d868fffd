// tdc_ctrl with one input and one output vector, because vlnggen reorders d_cosim ports
module tdc_ctrl_cosim (
    input  logic [17:0] in,
    output logic [17:0] out
);

  tdc_ctrl u_ctrl (
      .rstb     (in[0]),
      .div      (in[1]),
      .divq     (in[2]),
      .start_q  (in[3]),
      .stopg    (in[4]),
      .sel      (in[8:5]),
      .arb      (in[12:9]),
      .lapa     (in[14:13]),
      .lapb     (in[16:15]),
      .carry    (in[17]),
      .code     (out[11:0]),
      .valid    (out[12]),
      .ovf      (out[13]),
      .miss     (out[14]),
      .ready    (out[15]),
      .dll_en   (out[16]),
      .gate_clrb(out[17])
  );

endmodule
