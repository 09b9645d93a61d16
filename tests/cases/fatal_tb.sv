module fatal_tb;
    initial begin
        $display("watchdog: no end after 10 cycles");
        $fatal(1);
    end
endmodule
