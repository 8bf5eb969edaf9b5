// SAR logic of the Lab 3 ADC: 10 clock cycles a conversion (1 MS/s at 10 MHz).
//   cycle 0   : smp = 1, the top plate tracks the input; trial code c = 0x80
//   cycle 1..8: the comparator fires on the falling clock edge of the cycle; the rising
//               edge that ends cycle i stores its decision in bit 8-i and sets the next
//               trial bit (8-i-1) to 1
//   cycle 9   : spare: eoc = 1 and c holds the result (d = c); the rising edge that
//               ends it restarts
// Reset puts the logic in cycle 9 (smp = 0: the switch holds, so the bootstrap capacitor
// charges); the first rising edge after reset starts a conversion with its sampling cycle.
// cmp = 1 when the top plate is above vcm, i.e. vin is above the trial level: keep the bit.
// The DAC drives the bottom plate of bit k to VREF when c[k] = 0 (inverting drivers).
module sar_logic (
    input  wire       clk,
    input  wire       rstn,     // asynchronous, active low
    input  wire       cmp,
    output wire       smp,
    output reg  [7:0] c,        // trial / result register: the DAC drivers and the output
    output wire       eoc       // end of conversion: c is the code while eoc = 1
);
    reg [9:0] st;               // one-hot step
    assign smp = st[0];
    assign eoc = st[9];

    always @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            st <= 10'b10_0000_0000;
            c  <= 8'h80;
        end else begin
            st <= {st[8:0], st[9]};
            if (st[9])
                c <= 8'h80;
            else if (st[8:1] != 8'h00)
                c <= next_code(c, st[8:1], cmp);
        end
    end

    // bit under test in cycle i (st[i], i = 1..8) is 8-i: st[1] -> bit 7 ... st[8] -> bit 0
    function [7:0] next_code(input [7:0] cur, input [8:1] s, input k);
        integer i;
        begin
            next_code = cur;
            for (i = 1; i <= 8; i = i + 1)
                if (s[i]) begin
                    next_code[8 - i] = k;
                    if (i < 8)
                        next_code[7 - i] = 1'b1;
                end
        end
    endfunction
endmodule
