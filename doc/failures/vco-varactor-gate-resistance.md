# Varactor Q of 3 from one large RF device

The first fine varactor was one `sg13_lv_nmos` instance per side (w=160u, ng=64, rfmode=1). Its Q at
4.3 GHz was about 3, while a 10 µm device of the same finger width reached 25. The kit's RF model
adds a gate resistance per instance (rgo of 40 Ω plus the finger sheet term), which does not scale
down with width, so a wide single instance sees the whole resistance in series with a large capacitance.
We now build each varactor from 10 µm unit cells (ng=4) with m, which puts the gate resistances in
parallel as the drawn array would. The tank's parallel resistance rose from 260 Ω to 344 Ω.
