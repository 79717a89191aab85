// Bits are counted one by one because $isunknown of a concatenation misleads Icarus inside an if.
function automatic int unknown_bits(input logic [16:0] bits);
    int count = 0;
    for (int k = 0; k < 17; k++)
        if (bits[k] !== 1'b0 && bits[k] !== 1'b1)
            count++;
    return count;
endfunction
