.. Written by make crossings. Do not edit.

These are the tables of ``signoff sim sweeps/crossings.toml BENCH --corner CORNER --samples 0``, written by ``make crossings`` at commit 478c316.

``v2i_ac`` at ``ss_cold``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | V2I loop phase margin | at least 60 | 99.258 | deg | ss_cold | 99.258 | 99.258 | met on the schematic |

``v2i_ac`` at ``ff_hot_1v62``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | V2I loop phase margin | at least 60 | 91.156 | deg | ff_hot_1v62 | 91.156 | 91.156 | met on the schematic |

``v2i_ac`` at ``ss_hot_rclow``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | V2I loop phase margin | at least 60 | 91.245 | deg | ss_hot_rclow | 91.245 | 91.245 | met on the schematic |

``v2i_ac`` at ``ff_cold_rchigh``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | V2I loop phase margin | at least 60 | 99.385 | deg | ff_cold_rchigh | 99.385 | 99.385 | met on the schematic |

``v2i_ac`` at ``ff_hot_rchigh``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | V2I loop phase margin | at least 60 | 94.844 | deg | ff_hot_rchigh | 94.844 | 94.844 | met on the schematic |

``v2i_start`` at ``ss_cold``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | bias current within 1% of final after enable, both temperature ends | at most 5 | 1.7114 | us | ss_cold temp=85 | 1.4592 | 1.7114 | met on the schematic |

``v2i_start`` at ``ff_hot_1v62``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | bias current within 1% of final after enable, both temperature ends | at most 5 | 1.3691 | us | ff_hot_1v62 temp=85 | 1.2654 | 1.3691 | met on the schematic |

``v2i_start`` at ``ss_hot_rclow``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | bias current within 1% of final after enable, both temperature ends | at most 5 | 1.4103 | us | ss_hot_rclow temp=-40 | 1.4077 | 1.4103 | met on the schematic |

``v2i_start`` at ``ff_cold_rchigh``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | bias current within 1% of final after enable, both temperature ends | at most 5 | 1.6376 | us | ff_cold_rchigh temp=85 | 1.4671 | 1.6376 | met on the schematic |

``v2i_start`` at ``ff_hot_rchigh``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | bias current within 1% of final after enable, both temperature ends | at most 5 | 1.6376 | us | ff_hot_rchigh temp=85 | 1.4671 | 1.6376 | met on the schematic |

``buffer_ac`` at ``ss_cold``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | charge buffer loop phase margin, worse of both phases | at least 55 | 73.007 | deg | ss_cold | 73.007 | 73.007 | met on the schematic |
   | charge buffer DC loop gain in phase 1 (review R1) | at least 60 | 87.12 | dB | ss_cold | 87.12 | 87.12 | met on the schematic |

``buffer_ac`` at ``ff_hot_1v62``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | charge buffer loop phase margin, worse of both phases | at least 55 | 71.322 | deg | ff_hot_1v62 | 71.322 | 71.322 | met on the schematic |
   | charge buffer DC loop gain in phase 1 (review R1) | at least 60 | 80.14 | dB | ff_hot_1v62 | 80.14 | 80.14 | met on the schematic |

``buffer_ac`` at ``ss_hot_rclow``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | charge buffer loop phase margin, worse of both phases | at least 55 | 68.874 | deg | ss_hot_rclow | 68.874 | 68.874 | met on the schematic |
   | charge buffer DC loop gain in phase 1 (review R1) | at least 60 | 83.411 | dB | ss_hot_rclow | 83.411 | 83.411 | met on the schematic |

``buffer_ac`` at ``ff_cold_rchigh``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | charge buffer loop phase margin, worse of both phases | at least 55 | 72.902 | deg | ff_cold_rchigh | 72.902 | 72.902 | met on the schematic |
   | charge buffer DC loop gain in phase 1 (review R1) | at least 60 | 87.483 | dB | ff_cold_rchigh | 87.483 | 87.483 | met on the schematic |

``buffer_ac`` at ``ff_hot_rchigh``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | charge buffer loop phase margin, worse of both phases | at least 55 | 78.101 | deg | ff_hot_rchigh | 78.101 | 78.101 | met on the schematic |
   | charge buffer DC loop gain in phase 1 (review R1) | at least 60 | 83.779 | dB | ff_hot_rchigh | 83.779 | 83.779 | met on the schematic |

``buffer_op`` at ``ss_cold``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Cref voltage step between phases less vrefhi - vreflo (review R1) | at most 100 | 8.2375 | uV | ss_cold | 8.2375 | 8.2375 | met on the schematic |

``buffer_op`` at ``ff_hot_1v62``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Cref voltage step between phases less vrefhi - vreflo (review R1) | at most 100 | 30.981 | uV | ff_hot_1v62 | 30.981 | 30.981 | met on the schematic |

``buffer_op`` at ``ss_hot_rclow``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Cref voltage step between phases less vrefhi - vreflo (review R1) | at most 100 | 9.8774 | uV | ss_hot_rclow | 9.8774 | 9.8774 | met on the schematic |

``buffer_op`` at ``ff_cold_rchigh``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Cref voltage step between phases less vrefhi - vreflo (review R1) | at most 100 | 19.027 | uV | ff_cold_rchigh | 19.027 | 19.027 | met on the schematic |

``buffer_op`` at ``ff_hot_rchigh``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Cref voltage step between phases less vrefhi - vreflo (review R1) | at most 100 | 15.386 | uV | ff_hot_rchigh | 15.386 | 15.386 | met on the schematic |

``qref_slope`` at ``ss_cold``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | charge per decision, pin ramping as at 5 uA less as at 10 nA (review R6) | at most 4 | 0.625 | fC | ss_cold | 0.625 | 0.625 | met on the schematic |

``qref_slope`` at ``ff_hot_1v62``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | charge per decision, pin ramping as at 5 uA less as at 10 nA (review R6) | at most 4 | 0.88 | fC | ff_hot_1v62 | 0.88 | 0.88 | met on the schematic |

``qref_slope`` at ``ss_hot_rclow``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | charge per decision, pin ramping as at 5 uA less as at 10 nA (review R6) | at most 4 | 0.813 | fC | ss_hot_rclow | 0.813 | 0.813 | met on the schematic |

``qref_slope`` at ``ff_cold_rchigh``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | charge per decision, pin ramping as at 5 uA less as at 10 nA (review R6) | at most 4 | 0.777 | fC | ff_cold_rchigh | 0.777 | 0.777 | met on the schematic |

``qref_slope`` at ``ff_hot_rchigh``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | charge per decision, pin ramping as at 5 uA less as at 10 nA (review R6) | at most 4 | 1.096 | fC | ff_hot_rchigh | 1.096 | 1.096 | met on the schematic |

``integ_gm`` at ``ss_cold``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | integrator Gm within 30% of 20 uS, where the loop was shown bounded | at least 14, at most 26 | 20.173 | uS | ss_cold | 20.173 | 20.173 | met on the schematic |

``integ_gm`` at ``ff_hot_1v62``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | integrator Gm within 30% of 20 uS, where the loop was shown bounded | at least 14, at most 26 | 19.58 | uS | ff_hot_1v62 | 19.58 | 19.58 | met on the schematic |

``integ_gm`` at ``ss_hot_rclow``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | integrator Gm within 30% of 20 uS, where the loop was shown bounded | at least 14, at most 26 | 21.061 | uS | ss_hot_rclow | 21.061 | 21.061 | met on the schematic |

``integ_gm`` at ``ff_cold_rchigh``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | integrator Gm within 30% of 20 uS, where the loop was shown bounded | at least 14, at most 26 | 18.77 | uS | ff_cold_rchigh | 18.77 | 18.77 | met on the schematic |

``integ_gm`` at ``ff_hot_rchigh``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | integrator Gm within 30% of 20 uS, where the loop was shown bounded | at least 14, at most 26 | 16.773 | uS | ff_hot_rchigh | 16.773 | 16.773 | met on the schematic |

``cmp_delay`` at ``ss_cold``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | ph rising to take rising for a 1 mV input | at most 10 | 1.9306 | ns | ss_cold | 1.9306 | 1.9306 | met on the schematic |

``cmp_delay`` at ``ff_hot_1v62``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | ph rising to take rising for a 1 mV input | at most 10 | 0.69581 | ns | ff_hot_1v62 | 0.69581 | 0.69581 | met on the schematic |

``cmp_delay`` at ``ss_hot_rclow``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | ph rising to take rising for a 1 mV input | at most 10 | 1.0337 | ns | ss_hot_rclow | 1.0337 | 1.0337 | met on the schematic |

``cmp_delay`` at ``ff_cold_rchigh``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | ph rising to take rising for a 1 mV input | at most 10 | 0.41226 | ns | ff_cold_rchigh | 0.41226 | 0.41226 | met on the schematic |

``cmp_delay`` at ``ff_hot_rchigh``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | ph rising to take rising for a 1 mV input | at most 10 | 0.43915 | ns | ff_hot_rchigh | 0.43915 | 0.43915 | met on the schematic |

``steer_charge`` at ``ss_cold``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | average charge into vint per period from the steering cell (review R8) | at most 0.1 | 0.011657 | fC | ss_cold | 0.011657 | 0.011657 | met on the schematic |

``steer_charge`` at ``ff_hot_1v62``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | average charge into vint per period from the steering cell (review R8) | at most 0.1 | 0.002945 | fC | ff_hot_1v62 | 0.002945 | 0.002945 | met on the schematic |

``steer_charge`` at ``ss_hot_rclow``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | average charge into vint per period from the steering cell (review R8) | at most 0.1 | 0.0022929 | fC | ss_hot_rclow | 0.0022929 | 0.0022929 | met on the schematic |

``steer_charge`` at ``ff_cold_rchigh``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | average charge into vint per period from the steering cell (review R8) | at most 0.1 | 0.014698 | fC | ff_cold_rchigh | 0.014698 | 0.014698 | met on the schematic |

``steer_charge`` at ``ff_hot_rchigh``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | average charge into vint per period from the steering cell (review R8) | at most 0.1 | 0.017323 | fC | ff_hot_rchigh | 0.017323 | 0.017323 | met on the schematic |

``rz_charge`` at ``ss_cold``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | charge leaving the pin in a period decided 0 after a 1 (review R2) | at most 2 | 0.40753 | fC | ss_cold | 0.40753 | 0.40753 | met on the schematic |

``rz_charge`` at ``ff_hot_1v62``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | charge leaving the pin in a period decided 0 after a 1 (review R2) | at most 2 | 0.11678 | fC | ff_hot_1v62 | 0.11678 | 0.11678 | met on the schematic |

``rz_charge`` at ``ss_hot_rclow``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | charge leaving the pin in a period decided 0 after a 1 (review R2) | at most 2 | 0.12042 | fC | ss_hot_rclow | 0.12042 | 0.12042 | met on the schematic |

``rz_charge`` at ``ff_cold_rchigh``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | charge leaving the pin in a period decided 0 after a 1 (review R2) | at most 2 | 0.14663 | fC | ff_cold_rchigh | 0.14663 | 0.14663 | met on the schematic |

``rz_charge`` at ``ff_hot_rchigh``::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | charge leaving the pin in a period decided 0 after a 1 (review R2) | at most 2 | 0.20506 | fC | ff_hot_rchigh | 0.20506 | 0.20506 | met on the schematic |
