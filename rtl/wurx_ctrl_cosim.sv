`timescale 1ns/1ps

// d_cosim takes one input and one output vector. In the instance line the
// first node of each vector is its most significant bit.
//
//   din[6]      clk        dout[29]     cal_done
//   din[5]      en         dout[28:23]  trim[5:0]
//   din[4]      por        dout[22]     trim_h
//   din[3]      comp       dout[21:17]  sig_on[4:0]
//   din[2:0]    thr[2:0]   dout[16:12]  ref_on[4:0]
//                          dout[11:7]   dump[4:0]
//                          dout[6]      half_sig
//                          dout[5]      half_ref
//                          dout[4]      half_dump
//                          dout[3]      quarter_sig
//                          dout[2]      quarter_ref
//                          dout[1]      quarter_dump
//                          dout[0]      bypass

module wurx_ctrl_cosim (
  input  logic [6:0]  din,
  output logic [29:0] dout
);

  wurx_ctrl ctrl (
    .clk          (din[6]),
    .en           (din[5]),
    .por          (din[4]),
    .comp         (din[3]),
    .thr          (din[2:0]),
    .cal_done     (dout[29]),
    .trim         (dout[28:23]),
    .trim_h       (dout[22]),
    .sig_on       (dout[21:17]),
    .ref_on       (dout[16:12]),
    .dump         (dout[11:7]),
    .half_sig     (dout[6]),
    .half_ref     (dout[5]),
    .half_dump    (dout[4]),
    .quarter_sig  (dout[3]),
    .quarter_ref  (dout[2]),
    .quarter_dump (dout[1]),
    .bypass       (dout[0])
  );

endmodule
