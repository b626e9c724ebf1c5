// SNEL regulator black box

(* blackbox *)
module snel (
    inout wire vin,
    inout wire vref,
    inout wire vout,
    inout wire vsense,
    inout wire vsel0,
    inout wire vsel1,
    inout wire vsel2,
    inout wire gnd
);
endmodule
