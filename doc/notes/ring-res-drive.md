# Settling of the IH to IL switch

The IH switches present about 0.5 pF on resb (15 pfets of 16 um) and about 0.15 pF on res (15 nfets of 6 um).
With 20 um pfet switches and a kit inv_4 on resb, resb took 0.8 ns to reach half supply, and the pfet IH legs
carried current for 0.67 ns after res fell.

Narrower switches settle faster but cost fH at ss and 1.62 V (12 um pfets gave 388 MHz, under the 400 MHz
row). We kept 16 um pfets and 6 um nfets and drive res with a buf_16 and resb with an inv_16. The IH leg
current then falls below 10 % of its IH average within 0.10 ns at ss and 1.62 V and 0.14 ns at ff and 1.98 V.
The residue selector must drive res and resb with cells of this strength.
