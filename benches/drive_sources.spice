* ----------------------------------------------------------------------------
* drive_sources.spice  supplies, reference, power-down and trim for benches
* ----------------------------------------------------------------------------
* Battery and core rail with their source resistance, the 10 uA reference
* with its output resistance and a compliance that ends at the core rail, and
* pd, trim[3:0] and high as 1 ns edges through 1 kohm. The deck sets code,
* high (1 for the high power setting, 0 for the low), t_enable and pd_start
* (the level of pd before t_enable). The battery reaches the core
* and the board choke through separate zero-volt sources so their currents
* read apart.

* supplies
vbat   battery    0          {vbat}
rbat   battery    vbat_node  0.1
vcore  core_rail  0          {vdd}
rcore  core_rail  vdd        0.1
vmacro vbat_node  vbat       0
vboard vbat_node  vbat_board 0

* reference current
biref  vdd        iref       i = 10u * (1 - exp(-(v(vdd) - v(iref)) / 0.05))
riref  vdd        iref       10meg

* power-down until t_enable
vpd    pd_source  0          pwl(0 {pd_start} {t_enable} {pd_start} {t_enable + 1n} 0)
rpd    pd_source  pd         1k

* trim code
vtrim3 trim3_source 0 {vdd * floor(code / 8)}
vtrim2 trim2_source 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 trim1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 trim0_source 0 {vdd * (code - 2 * floor(code / 2))}
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* power setting
vhigh  high_source  0 {vdd * high}
rhigh  high_source  high 1k
