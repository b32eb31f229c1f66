# LCSRAM 16x16 block
dict create \
    name lcsram16x16 \
    rows 16 columns 16 \
    rails {vdd 1.2 vcc 0.3} \
    mn1_source WWL \
    devices {
        pull_up      {model sg13_lv_pmos w 1.50 l 0.13}
        pull_down_n1 {model sg13_lv_nmos w 0.30 l 0.13}
        pull_down_n2 {model sg13_lv_nmos w 0.45 l 0.13}
        write        {model sg13_lv_nmos w 0.70 l 0.30}
        read         {model sg13_lv_nmos w 0.60 l 0.13}
    } \
    periphery {
        rwl_in_p  {model sg13_lv_pmos w 1.00 l 0.13}
        rwl_in_n  {model sg13_lv_nmos w 0.50 l 0.13}
        rwl_wr_p  {model sg13_lv_pmos w 1.00 l 0.13}
        rwl_wr_n  {model sg13_lv_nmos w 0.50 l 0.13}
        rwl_out_p {model sg13_lv_pmos w 4.00 l 0.13 fingers 4}
        rwl_out_n {model sg13_lv_nmos w 2.00 l 0.13}
        precharge {model sg13_lv_pmos w 1.00 l 0.13}
        sense_p   {model sg13_lv_pmos w 2.00 l 0.13 fingers 2}
        sense_n   {model sg13_lv_nmos w 0.30 l 0.13}
        wwl_in_p  {model sg13_lv_pmos w 1.00 l 0.13}
        wwl_in_n  {model sg13_lv_nmos w 0.50 l 0.13}
        wwl_out_p {model sg13_lv_pmos w 16.00 l 0.13 fingers 16}
        wwl_out_n {model sg13_lv_nmos w 1.00 l 0.13}
        delay_p   {model sg13_lv_pmos w 0.50 l 0.13}
        delay_n   {model sg13_lv_nmos w 0.30 l 0.13}
        wbl_in_p  {model sg13_lv_pmos w 0.50 l 0.13}
        wbl_in_n  {model sg13_lv_nmos w 0.30 l 0.13}
        wbl_p     {model sg13_lv_pmos w 1.00 l 0.13}
        wbl_n     {model sg13_lv_nmos w 1.00 l 0.13}
        wbl_clamp {model sg13_lv_nmos w 0.50 l 0.13}
    } \
    write_delay {stages 2}
