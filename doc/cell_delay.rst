Cell delay against the kit's tables
===================================

Each of the five drivers is timed into a grounded capacitor at one index point of the kit's own cell_rise and cell_fall tables, once with the kit's plain SPICE netlist and once with the RC extraction of its layout, and both delays are compared with the table value at that point. The stage decks, the characterisation and the ngspice side of every STA comparison use the plain netlist. This measurement shows how far the kit's tables lie from either netlist, so it is reported and gates nothing.

Method
------

The point is the index_1 transition nearest the stage input transition of 0.1224740 ns and the index_2 load nearest the stage's target load on a logarithmic scale. At ss, 0.1224740 ns is not an index point, so 0.0793701 ns is used there.

The deck reads the corner's models section and temperature, feeds KAPWR, VPWR and VPB from the kit Liberty's voltage_map with VGND and VNB at 0 V, and drives pin A with a straight ramp whose time between the slew thresholds, divided by slew_derate_from_library, equals the index_1 transition. The input rises at 0.1 ns and falls 6 ns later. The analysis and options are those of the stage decks (``.tran 1p 12.1n 0 2p``, ``.options klu method=gear reltol=1e-4``), with one libngspice session of one thread a run, which runs the set commands of the kit's libs.tech/ngspice/spinit (``set ngbehavior=hsa``, ``set ng_nomodcheck``) before the deck is loaded.

The delay runs from the input's crossing of input_threshold_pct to the output's crossing of output_threshold_pct. It is filed under the table of the output's own edge, so the rising input of an inverter is held against cell_fall. The output must have settled within 1% of its rail before the other input edge, or the run fails. The error is (t_ngspice − t_kit) / t_kit, so a positive error means the netlist is slower than the kit's table.

The RC-extracted netlists are written by ``signoff extract build/celldelay/extract.toml -j 1 --to build/celldelay/extracted``, from a configuration of kind models that lists the five drivers with ``parasitics = "rc"``. The command below writes that configuration and runs the extraction itself.

Results
-------

The table was made on this machine (ngspice-45, sky130A, one core) by::

    PYTHONPATH=. taskset -c 7 .venv/bin/python -m adpole.celldelay table

which takes about two minutes and leaves the decks under build/celldelay/runs.

===================== ====== ========= =============== ========= ======== ========== ========= ============== =============
cell                  corner table     transition (ps) load (fF) kit (ps) plain (ps) plain (%) extracted (ps) extracted (%)
===================== ====== ========= =============== ========= ======== ========== ========= ============== =============
lpflow_clkbufkapwr_1  tt     cell_rise 122.47          51.76     489.5    541.5      +10.6     603.6          +23.3
lpflow_clkbufkapwr_1  tt     cell_fall 122.47          51.76     329.9    312.9      -5.2      362.0          +9.7
lpflow_clkbufkapwr_4  tt     cell_rise 122.47          163.85    472.3    419.3      -11.2     509.8          +7.9
lpflow_clkbufkapwr_4  tt     cell_fall 122.47          163.85    398.3    367.6      -7.7      431.9          +8.4
lpflow_clkbufkapwr_16 tt     cell_rise 122.47          447.46    413.3    323.4      -21.7     418.8          +1.3
lpflow_clkbufkapwr_16 tt     cell_fall 122.47          447.46    371.6    300.8      -19.1     361.9          -2.6
lpflow_clkinvkapwr_2  tt     cell_rise 122.47          130.06    372.9    384.3      +3.1      434.2          +16.4
lpflow_clkinvkapwr_2  tt     cell_fall 122.47          130.06    420.5    390.4      -7.1      421.2          +0.2
lpflow_clkinvkapwr_8  tt     cell_rise 122.47          378.35    327.4    297.2      -9.2      344.0          +5.1
lpflow_clkinvkapwr_8  tt     cell_fall 122.47          378.35    343.4    299.3      -12.8     338.0          -1.6
lpflow_clkbufkapwr_1  ss     cell_rise 79.37           33.60     551.7    516.2      -6.4      576.2          +4.4
lpflow_clkbufkapwr_1  ss     cell_fall 79.37           33.60     414.2    320.1      -22.7     378.8          -8.6
lpflow_clkbufkapwr_4  ss     cell_rise 79.37           311.39    1206.0   948.5      -21.4     1126.2         -6.6
lpflow_clkbufkapwr_4  ss     cell_fall 79.37           311.39    1001.5   850.9      -15.0     962.5          -3.9
lpflow_clkbufkapwr_16 ss     cell_rise 79.37           861.91    1019.3   704.2      -30.9     887.8          -12.9
lpflow_clkbufkapwr_16 ss     cell_fall 79.37           861.91    858.4    646.1      -24.7     752.5          -12.3
lpflow_clkinvkapwr_2  ss     cell_rise 79.37           217.15    867.5    788.4      -9.1      881.4          +1.6
lpflow_clkinvkapwr_2  ss     cell_fall 79.37           217.15    1156.0   979.2      -15.3     1038.6         -10.2
lpflow_clkinvkapwr_8  ss     cell_rise 79.37           669.42    785.2    619.4      -21.1     708.4          -9.8
lpflow_clkinvkapwr_8  ss     cell_fall 79.37           669.42    923.9    766.6      -17.0     844.7          -8.6
lpflow_clkbufkapwr_1  ff     cell_rise 122.47          24.82     190.6    231.3      +21.4     268.0          +40.6
lpflow_clkbufkapwr_1  ff     cell_fall 122.47          24.82     156.5    151.5      -3.2      185.2          +18.3
lpflow_clkbufkapwr_4  ff     cell_rise 122.47          205.50    408.4    424.8      +4.0      511.1          +25.2
lpflow_clkbufkapwr_4  ff     cell_fall 122.47          205.50    328.1    315.7      -3.8      375.0          +14.3
lpflow_clkbufkapwr_16 ff     cell_rise 122.47          553.26    351.5    313.7      -10.7     406.0          +15.5
lpflow_clkbufkapwr_16 ff     cell_fall 122.47          553.26    308.9    256.4      -17.0     315.1          +2.0
lpflow_clkinvkapwr_2  ff     cell_rise 122.47          175.51    369.5    443.5      +20.0     498.3          +34.8
lpflow_clkinvkapwr_2  ff     cell_fall 122.47          175.51    379.0    356.0      -6.1      390.8          +3.1
lpflow_clkinvkapwr_8  ff     cell_rise 122.47          483.81    310.1    323.3      +4.3      374.2          +20.7
lpflow_clkinvkapwr_8  ff     cell_fall 122.47          483.81    303.2    259.8      -14.3     303.2          +0.0
===================== ====== ========= =============== ========= ======== ========== ========= ============== =============

Neither netlist matches the kit's tables at every corner. The plain netlist lies between 31% faster (lpflow_clkbufkapwr_16 rising at ss) and 21% slower (lpflow_clkbufkapwr_1 rising at ff) than the tables. The RC extraction is within 3% of the tables for lpflow_clkbufkapwr_16 at tt and for several falling edges, but up to 41% slower on the rise of lpflow_clkbufkapwr_1 at ff and up to 13% faster at ss. Against the tables, both netlists are slowest at ff, where the rising outputs lie furthest, and fastest at ss.

Cross-check
-----------

At tt, 0.1224740 ns and 40 fF, the rising delay of the plain lpflow_clkbufkapwr_1 from this deck is 432.49 ps. The lumped-load run of the STA comparison, which plays the same cell back through the stage deck template into a capacitor of the same value, gives 432.49 ps as well.

The project's own Liberty of the plain netlist, written by ``python -m adpole.characterise`` from a deck of its own, was read by OpenSTA into the same capacitor at the same transition. At the tt point of the table, lpflow_clkbufkapwr_1 gives 541.78 ps (cell_rise) and 312.88 ps (cell_fall) against 541.49 ps and 312.86 ps here, and lpflow_clkinvkapwr_8 gives 297.39 ps and 299.28 ps against 297.23 ps and 299.28 ps.
