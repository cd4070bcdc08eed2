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

The listing below was run on 2026-12-23 with ``make stage-op``, on the schematic.

.. list-table:: Output common mode in V, with its difference from VCM in mV
   :header-rows: 1

   * - Node
     - tt
     - ss_cold
     - ff_hot
   * - VDDA
     - 1.7961
     - 1.6157
     - 1.9758
   * - VCM
     - 1.2006
     - 1.0769
     - 1.2913
   * - O1
     - 1.1978 (-2.8)
     - 1.0743 (-2.6)
     - 1.2880 (-3.2)
   * - O2
     - 1.2050 (+4.4)
     - 1.0855 (+8.6)
     - 1.2915 (+0.2)
   * - O3
     - 1.1988 (-1.8)
     - 1.0752 (-1.8)
     - 1.2892 (-2.0)
   * - O4
     - 1.1990 (-1.6)
     - 1.0755 (-1.4)
     - 1.2893 (-2.0)
   * - O5
     - 1.1990 (-1.7)
     - 1.0755 (-1.4)
     - 1.2893 (-2.0)
   * - Spread of O1 to O5
     - 7.2 mV
     - 11.2 mV
     - 3.4 mV

.. list-table:: Tail V_DS in V
   :header-rows: 1

   * - Stage
     - tt
     - ss_cold
     - ff_hot
   * - 1
     - 0.598
     - 0.467
     - 0.709
   * - 2
     - 0.564
     - 0.436
     - 0.671
   * - 3
     - 0.570
     - 0.446
     - 0.674
   * - 4
     - 0.565
     - 0.437
     - 0.672
   * - 5
     - 0.565
     - 0.437
     - 0.672

The spread is within 20 mV at every corner.
The stage farthest from VCM is
stage 2 at tt (+4.4 mV), stage 2 at ss_cold (+8.6 mV) and stage 1 at ff_hot (-3.2 mV).
