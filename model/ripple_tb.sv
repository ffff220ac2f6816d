// swaldo model with a supply tone

`timescale 1ns / 1ps

module swaldo_ripple_tb;

    parameter real VDD   = 1.8;     // V
    parameter real VREF  = 1.2;     // V
    parameter real ILOAD = 5e-3;    // A
    parameter real TONE  = 0.02;    // V, amplitude
    parameter real FREQ  = 100e3;   // Hz
    parameter real T_TONE  = 20000.0; // ns
    parameter real T_START = 30000.0; // ns
    parameter real T_END   = 60000.0; // ns
    parameter string RECORD = "model_vout.txt";
    parameter real STEP    = 0.05;    // ns, the model's time step

    real  vin = 0.0;
    real  vref = 0.0;
    real  iload = 0.0;
    real  vout;
    logic en = 1'b0;
    logic clk = 1'b0;
    logic ready;
    logic [5:0] trim;
    integer samples;

    swaldo_model #(
`include "model_params.svh"
        , .STEP (STEP)
    ) regulator (
        .vin   (vin),
        .vref  (vref),
        .iload (iload),
        .en    (en),
        .clk   (clk),
        .vout  (vout),
        .ready (ready),
        .trim  (trim)
    );

    // 2 MHz clock
    always #250 clk = ~clk;

    // Supply with its tone
    always #(STEP)
        vin = VDD + (($realtime >= T_TONE) ? TONE * $sin(2.0 * 3.14159265358979 * FREQ * ($realtime - T_TONE) * 1e-9) : 0.0);

    // Power up, then record vout
    initial begin
        samples = $fopen(RECORD, "w");
        vref = VREF;
        iload = ILOAD;
        #1000 en = 1'b1;
        wait (ready === 1'b1);
        $display("model: ready at %0.2f us with trim code %0d", $realtime / 1000.0, trim);
        #(T_START - $realtime);
        while ($realtime < T_END) begin
            $fwrite(samples, "%.6e %.9e %.9e\n", $realtime * 1e-9, vout, vin);
            #5;
        end
        $fclose(samples);
        $display("model: vout %.4f V at the end", vout);
        $finish;
    end

endmodule
