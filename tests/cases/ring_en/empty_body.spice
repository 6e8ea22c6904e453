* ring_en with no device
.subckt ring_en A EN Y VDD VSS
.ends ring_en
