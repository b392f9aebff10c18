// techmap: every $_NOT_ becomes the library's inverter. abc refuses a library with one function
// class (tool-facts), so the block is mapped by this file instead.
module \$_NOT_ (input A, output Y);
    `ASY_INV _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
