# VCO slowest band too fast at ff_cold

The first bank that met every tt target (union 0.433 to 1.189 GHz, 8.1% largest step) ran its slowest band at 0.687 GHz at vmid and 0.623 GHz at 0.50 V at ff_cold, above the 0.624 GHz search reach and the 0.6 GHz range limit (development tuning sweep, ff_cold, with an ideal 8 uA bias and with the bias block). The low bands are mostly MIM load, and the small MIM unit loses about 21% of its capacitance at the low cap corner on top of the faster devices, so band 0 ran 1.42x its tt frequency while band 15 ran only 1.27x. The ring devices were narrowed to 0.91x and lengthened to 0.32 um, which moves band 0 down by 11% and band 15 by 10%, so the corner rows now pass and the tt top end sits near 1.07 GHz instead of 1.18 GHz.
