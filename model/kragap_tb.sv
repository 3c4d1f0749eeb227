// Runs model/kragap.sv over -40 to 125 C in 0.5 C steps at each supply from 2.7 to
// 3.6 V in 0.1 V steps, and writes temperature, supply, VREF, VTEMP and the core's
// branch current, one line a point, to the file named by +out=. The parameters come
// from model_params.svh, which model/bench.tcl writes from its fits.
module kragap_tb;
    real celsius, vdd, vref, vtemp, current;
    integer channel, step, supply;
    string path;

    kragap_model dut (.celsius(celsius), .vdd(vdd), .vref(vref), .vtemp(vtemp), .current(current));

    `include "model_params.svh"

    initial begin
        if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
        channel = $fopen(path, "w");
        if (channel == 0) $fatal(1, "cannot write %s", path);
        for (supply = 27; supply <= 36; supply++) begin
            for (step = -80; step <= 250; step++) begin
                vdd = supply / 10.0;
                celsius = step / 2.0;
                #1;
                $fdisplay(channel, "%.1f %.2f %.9f %.9f %.6e", celsius, vdd, vref, vtemp, current);
            end
        end
        $fclose(channel);
        $finish;
    end
endmodule
