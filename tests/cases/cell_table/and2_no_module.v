// prism_dr_and2_1 cut short before its port list
`timescale 1ns / 1ps
module prism_dr_and2_1
