
# CACE Summary for case_bank

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| k_weight_err | ngspice | weight_err_lsb | ​ | ​ | ​ | ​ | 0.1 LSB | 0.030 LSB | Pass ✅ |
| k_mismatch | ngspice | weight_err_lsb_3sigma | ​ | ​ | ​ | ​ | 0.5 LSB | 0.220 LSB | Pass ✅ |
| Magic DRC | magic_drc | drc_errors | ​ | ​ | ​ | ​ | 0 | ​ | Skip 🟧 |
| KLayout DRC | klayout_drc | drc_errors | ​ | ​ | ​ | ​ | 0 | ​ | Skip 🟧 |
| LVS | netgen_lvs | lvs_errors | ​ | ​ | ​ | ​ | 0 | ​ | Skip 🟧 |

