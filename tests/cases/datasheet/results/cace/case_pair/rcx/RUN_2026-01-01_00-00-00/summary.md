
# CACE Summary for case_pair

**netlist source**: rcx

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| c_ratio_mean | ngspice | ratio_err | -0.1 % | -0.044 % | ​ | ​ | 0.1 % | 0.061 % | Pass ✅ |
| c_ratio_sigma | ngspice | ratio_sigma | ​ | ​ | ​ | ​ | 0.3 % | 0.229 % | Pass ✅ |
| Magic DRC | magic_drc | drc_errors | ​ | ​ | ​ | ​ | 0 | 0 | Pass ✅ |
| KLayout DRC | klayout_drc | drc_errors | ​ | ​ | ​ | ​ | 0 | 0 | Pass ✅ |
| LVS | netgen_lvs | lvs_errors | ​ | ​ | ​ | ​ | 0 | 0 | Pass ✅ |

