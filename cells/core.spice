* Core: main ring and corner race
.subckt core VDD VSS VP SF FS P PB
xring VDD VSS SF FS P PB main_ring
xrace VDD VSS VP SF FS corner_detect
.ends core
