`timescale 1ns/1ps
// Window of the decimator, written from its formula for the benches
package decim_reference;

    function automatic int frame_length(bit long_frame);
        return long_frame ? 1024 : 256;
    endfunction

    // c[k] = floor(k(N-1-k)/2^s)
    function automatic int coefficient(int k, bit long_frame);
        int n     = frame_length(long_frame);
        int shift = long_frame ? 8 : 4;
        return (k * (n - 1 - k)) / (1 << shift);
    endfunction

    function automatic int full_scale(bit long_frame);
        int sum = 0;
        for (int k = 0; k < frame_length(long_frame); k++)
            sum += coefficient(k, long_frame);
        return sum;
    endfunction

endpackage
