// Functional model with its module missing.
`timescale 1ns/1ps
