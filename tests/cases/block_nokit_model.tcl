# read device on a made-up kit model
dict create \
    rows 16 columns 16 \
    rails {vdd 1.2 vcc 0.3} \
    mn1_source VSS \
    devices {
        pull_up      {model sg13_lv_pmos w 0.30 l 0.13}
        pull_down_n1 {model sg13_lv_nmos w 0.15 l 0.13}
        pull_down_n2 {model sg13_lv_nmos w 0.15 l 0.13}
        write        {model sg13_lv_nmos w 0.50 l 0.50}
        read         {model nokit_nmos w 0.60 l 0.13}
    }
