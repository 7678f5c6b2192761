// delays of the routed netlist for a testbench whose instance is dut
module routed_sdf;
    initial $sdf_annotate(`ROUTED_SDF, `ROUTED_TOP.dut);
endmodule
