// Base-2 logarithm in 3.12 fixed point, for the tables built at elaboration.
package rintile_fixed_pkg;

    // round(log2(x) * 4096) for 1 <= x < 256. $rtoi truncates toward zero, so below 1 the
    // rounding is wrong.
    function automatic logic [14:0] log2_fixed(input real x);
        return 15'($rtoi($ln(x) / $ln(2.0) * 4096.0 + 0.5));
    endfunction

endpackage
