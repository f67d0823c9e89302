module trecs_probe (A, Y);
    input A;
    output Y;
    assign Y = A;
endmodule
