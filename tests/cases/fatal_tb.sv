// A testbench that stops with $fatal, as the logic benches do on a broken setup
module fatal_tb;
    initial $fatal(1, "fatal_tb: stopped");
endmodule
