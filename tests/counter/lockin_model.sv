// Reference model of the lock-in counter, kept as sample histories rather than registers.
`timescale 1us / 1ns
module lockin_model (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               ref_in,
    input  logic               up,
    input  logic               down,
    output logic signed [15:0] count,
    output logic               valid,
    output logic               chop
);

    // ref as sampled at each clk edge since reset, after three samples of 1
    // that stand for the synchroniser's reset state
    bit refs[$];
    int terms[$];   // signed sample of each edge since reset
    int rises[$];   // edges at which a synchronised rise is seen

    int edge_index, phase, previous, sum;

    task automatic clear();
        refs = '{1, 1, 1};
        terms.delete();
        rises.delete();
        count = 0;
        valid = 0;
        chop = 0;
    endtask

    initial clear();

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clear();
        end else begin
            edge_index = terms.size();
            phase = refs[refs.size() - 2];
            previous = refs[refs.size() - 3];
            refs.push_back(ref_in);

            // the edge that sees a change still counts for the old half
            terms.push_back(previous ? (int'(up) - int'(down)) : (int'(down) - int'(up)));
            if (phase != previous)
                chop = !chop;

            // a window takes the samples after one rise up to the second rise after it, inclusive
            if (phase && !previous) begin
                rises.push_back(edge_index);
                if (rises.size() >= 3 && rises.size() % 2 == 1) begin
                    sum = 0;
                    for (int k = rises[rises.size() - 3] + 1; k <= edge_index; k++)
                        sum += terms[k];
                    count = sum[15:0];
                    valid = 1;
                end
            end
        end
    end

endmodule
