.SUBCKT nothing
.ENDS
