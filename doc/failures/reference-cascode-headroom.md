# Equal NMOS cascodes starve the wide devices at the fast corner

The first cascoded reference used Mcasa and Mcasb of the same size (W 8u L 2u). Equal cascodes at equal current put the wide NMOS drains at the Vgs of Mnarrow, which is only 0.12 V at ff and 85 C. The wide devices then had 65 mV of drain voltage above their source, about 2 U_T, and left saturation. The DAC unit moved 1.63% over 1.08 to 1.32 V at the fast corner, against 0.71% at tt.

Mcasa is now a narrow device (W 1u L 4u) and Mcasb a wide one (W 16u L 4u). The difference in their Vgs lifts na, so the wide drains sit 0.22 V above their source at fast, 0.27 V at tt and 0.32 V at slow. At the slow corner na is 0.60 V, which still leaves Mshield 0.41 V of drain voltage.
