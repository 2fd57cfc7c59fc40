* one write column: 16 cells, write driver and negative bitline generator

.subckt column D WEN BST WBL WBLB NEG RBL WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VDDP VSS
xr0 WBL WBLB WWL0 RBL RWL0 VDD VSS cell8t
xr1 WBL WBLB WWL1 RBL RWL1 VDD VSS cell8t
xr2 WBL WBLB WWL2 RBL RWL2 VDD VSS cell8t
xr3 WBL WBLB WWL3 RBL RWL3 VDD VSS cell8t
xr4 WBL WBLB WWL4 RBL RWL4 VDD VSS cell8t
xr5 WBL WBLB WWL5 RBL RWL5 VDD VSS cell8t
xr6 WBL WBLB WWL6 RBL RWL6 VDD VSS cell8t
xr7 WBL WBLB WWL7 RBL RWL7 VDD VSS cell8t
xr8 WBL WBLB WWL8 RBL RWL8 VDD VSS cell8t
xr9 WBL WBLB WWL9 RBL RWL9 VDD VSS cell8t
xr10 WBL WBLB WWL10 RBL RWL10 VDD VSS cell8t
xr11 WBL WBLB WWL11 RBL RWL11 VDD VSS cell8t
xr12 WBL WBLB WWL12 RBL RWL12 VDD VSS cell8t
xr13 WBL WBLB WWL13 RBL RWL13 VDD VSS cell8t
xr14 WBL WBLB WWL14 RBL RWL14 VDD VSS cell8t
xr15 WBL WBLB WWL15 RBL RWL15 VDD VSS cell8t

xdrv D WEN WBL WBLB NEG VDDP VSS wdrv
xnbl BST NEG VDDP VSS nbl
.ends column
