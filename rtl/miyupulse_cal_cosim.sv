module miyupulse_cal_cosim (
  input  logic [5:0] din,
  output logic [8:0] dout
);

  miyupulse_cal calibration (
    .clk_ref    (din[0]),
    .rst_n      (din[1]),
    .ring_div   (din[2]),
    .div_state  (din[5:3]),
    .code       (dout[4:0]),
    .ring_en    (dout[5]),
    .ring_clear (dout[6]),
    .tx_en      (dout[7]),
    .cal_done   (dout[8])
  );

endmodule
