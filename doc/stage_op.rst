Stage operating point
=====================

Every stage is a resistor-loaded NMOS pair whose R_CM sets the output common mode
about 0.6 V below VDDA, and VCM is a replica of that level which biases the stage 1
gates through R_IN. Stage 2 has its own R_CM, because the offset loop's auxiliary
pair draws its current through stage 2's loads. The common modes of the five stages
must lie within 20 mV of each other, so that the tails and the rectifiers keep their
headroom at ss_cold.

The testbench ``benches/stage_op.sp`` takes the operating point of the awake channel
with the sensor source at zero behind its 1 nF. It prints the output common mode of
every stage (the mean of P and N, oK_cm_v), its difference from VCM (oK_vcm_mv), the
spread of the five (cm_spread_mv) and every tail's V_DS (tailK_vds_v). No sign-off
row reads these figures.

Running the listing
-------------------

You regenerate this page with ``make stage-op``, which runs::

    signoff sim signoff/logamp.toml stage_op --corner tt,ss_cold,ff_hot -j 1 \
        --out build/stage_op/run

and writes the figures that it prints into the tables below. The raw listing is kept
in ``build/stage_op/listing.txt``.

Results
-------

The listing below was run on 2026-12-22 with ``make stage-op``, on the schematic.

.. list-table:: Output common mode in V, with its difference from VCM in mV
   :header-rows: 1

   * - Node
     - tt
     - ss_cold
     - ff_hot
   * - VDDA
     - 1.7962
     - 1.6157
     - 1.9759
   * - VCM
     - 1.2007
     - 1.0770
     - 1.2914
   * - O1
     - 1.2018 (+1.1)
     - 1.0574 (-19.5)
     - 1.3181 (+26.7)
   * - O2
     - 1.2050 (+4.3)
     - 1.0860 (+9.1)
     - 1.2909 (-0.5)
   * - O3
     - 1.1989 (-1.8)
     - 1.0752 (-1.8)
     - 1.2894 (-2.0)
   * - O4
     - 1.1991 (-1.6)
     - 1.0755 (-1.4)
     - 1.2894 (-2.0)
   * - O5
     - 1.1990 (-1.7)
     - 1.0755 (-1.4)
     - 1.2894 (-2.0)
   * - Spread of O1 to O5
     - 6.1 mV
     - 28.6 mV
     - 28.7 mV

.. list-table:: Tail V_DS in V
   :header-rows: 1

   * - Stage
     - tt
     - ss_cold
     - ff_hot
   * - 1
     - 0.599
     - 0.468
     - 0.712
   * - 2
     - 0.568
     - 0.422
     - 0.696
   * - 3
     - 0.570
     - 0.446
     - 0.673
   * - 4
     - 0.565
     - 0.437
     - 0.672
   * - 5
     - 0.565
     - 0.437
     - 0.672

The spread is within 20 mV at tt, and above it at ss_cold (28.6 mV) and ff_hot (28.7 mV).
The stage farthest from VCM is
stage 2 at tt (+4.3 mV), stage 1 at ss_cold (-19.5 mV) and stage 1 at ff_hot (+26.7 mV).
