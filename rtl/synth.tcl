# Maps zcs_search onto the sg13g2 standard cells (run from the repository root)
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/search

yosys read_liberty -lib $liberty
yosys read_slang rtl/zcs_search.sv
yosys synth -top zcs_search -flatten

yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

yosys check -assert
yosys tee -o build/search/stat.txt stat -liberty $liberty
yosys write_verilog -noattr build/search/zcs_search_mapped.v
yosys write_json build/search/zcs_search_mapped.json
