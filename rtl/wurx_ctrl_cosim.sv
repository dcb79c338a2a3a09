`timescale 1ns/1ps

// d_cosim takes one input and one output vector. In the instance line the
// first node of each vector is its most significant bit.
//
//   din[6]      clk        dout[25]     cal_done
//   din[5]      en         dout[24:19]  trim[5:0]
//   din[4]      por        dout[18:14]  sig_on[4:0]
//   din[3]      comp       dout[13:9]   ref_on[4:0]
//   din[2:0]    thr[2:0]   dout[8:4]    dump[4:0]
//                          dout[3]      half_sig
//                          dout[2]      half_ref
//                          dout[1]      half_dump
//                          dout[0]      bypass

module wurx_ctrl_cosim (
  input  logic [6:0]  din,
  output logic [25:0] dout
);

  wurx_ctrl ctrl (
    .clk       (din[6]),
    .en        (din[5]),
    .por       (din[4]),
    .comp      (din[3]),
    .thr       (din[2:0]),
    .cal_done  (dout[25]),
    .trim      (dout[24:19]),
    .sig_on    (dout[18:14]),
    .ref_on    (dout[13:9]),
    .dump      (dout[8:4]),
    .half_sig  (dout[3]),
    .half_ref  (dout[2]),
    .half_dump (dout[1]),
    .bypass    (dout[0])
  );

endmodule
