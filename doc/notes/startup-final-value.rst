Start-up final value taken after power-down had begun
=====================================================

The first start-up measurement took the output's final value where a supply
left its range on the way down. VREF falls with VDD, so by then the output
had already moved 20 to 60 mV, and a regulator that had settled read as not
settled. The final value is now taken at the first moment after start-up
when either programmed supply falls from its plateau, that is, at the start
of power-down.
