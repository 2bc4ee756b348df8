* gc_bbpd bang-bang phase detector

.subckt gc_bbpd ref_dly fb_div early vdd vss

* clock inverter
Npk clk_n ref_dly vdd vdd pmos_lvt l=20n nfin=2 $ drives four gates
Nnk clk_n ref_dly vss vss nmos_lvt l=20n nfin=2 $ drives four gates

* master latch
Npm1 master ref_dly fb_div vdd pmos_lvt l=20n nfin=1 $ minimum, light load on fb_div
Nnm1 master clk_n fb_div vss nmos_lvt l=20n nfin=1 $ minimum, light load on fb_div
Npm2 master_n master vdd vdd pmos_lvt l=20n nfin=1 $ minimum, drives the slave gate
Nnm2 master_n master vss vss nmos_lvt l=20n nfin=1 $ minimum, drives the slave gate
Npm3 master_hp master_n vdd vdd pmos_lvt l=20n nfin=1 $ minimum, keeper only
Npm4 master clk_n master_hp vdd pmos_lvt l=20n nfin=1 $ minimum, keeper only
Nnm3 master ref_dly master_hn vss nmos_lvt l=20n nfin=1 $ minimum, keeper only
Nnm4 master_hn master_n vss vss nmos_lvt l=20n nfin=1 $ minimum, keeper only

* slave latch
Nps1 slave clk_n master_n vdd pmos_lvt l=20n nfin=1 $ minimum, one latch node of load
Nns1 slave ref_dly master_n vss nmos_lvt l=20n nfin=1 $ minimum, one latch node of load
Nps2 slave_n slave vdd vdd pmos_lvt l=20n nfin=1 $ minimum, drives the keeper only
Nns2 slave_n slave vss vss nmos_lvt l=20n nfin=1 $ minimum, drives the keeper only
Nps3 slave_hp slave_n vdd vdd pmos_lvt l=20n nfin=1 $ minimum, keeper only
Nps4 slave ref_dly slave_hp vdd pmos_lvt l=20n nfin=1 $ minimum, keeper only
Nns3 slave clk_n slave_hn vss nmos_lvt l=20n nfin=1 $ minimum, keeper only
Nns4 slave_hn slave_n vss vss nmos_lvt l=20n nfin=1 $ minimum, keeper only

* output buffer
Npo early slave vdd vdd pmos_lvt l=20n nfin=2 $ logic input and wire
Nno early slave vss vss nmos_lvt l=20n nfin=2 $ logic input and wire

* wire loads
Cw_clk_n clk_n vss {cwire*cspread}
Cw_master master vss {cwire*cspread}
Cw_master_n master_n vss {cwire*cspread}
Cw_master_hp master_hp vss {cwire*cspread}
Cw_master_hn master_hn vss {cwire*cspread}
Cw_slave slave vss {cwire*cspread}
Cw_slave_n slave_n vss {cwire*cspread}
Cw_slave_hp slave_hp vss {cwire*cspread}
Cw_slave_hn slave_hn vss {cwire*cspread}
Cw_early early vss {cwire*cspread}

.ends gc_bbpd
