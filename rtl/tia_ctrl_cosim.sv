`timescale 1ns/1ps

// d_cosim takes one vector each way, first bracket node as the MSB
module tia_ctrl_cosim (
  input  [6:0]  pins_in,
  output [29:0] pins_out
);

  tia_ctrl ctrl (
    .clk         (pins_in[6]),
    .rst_n       (pins_in[5]),
    .range       (pins_in[4:2]),
    .gain_cal    (pins_in[1]),
    .cmp         (pins_in[0]),
    .cal_done    (pins_out[29]),
    .iso         (pins_out[28]),
    .park        (pins_out[27]),
    .tie         (pins_out[26]),
    .fol         (pins_out[25]),
    .cmp_en      (pins_out[24]),
    .cal_half    (pins_out[23]),
    .gain_cal_on (pins_out[22]),
    .trim        (pins_out[21:16]),
    .force_sel   (pins_out[15:8]),
    .sense_sel   (pins_out[7:0])
  );

endmodule
