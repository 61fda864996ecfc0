# test case: a target whose bits is not an integer
name adc10b20m_bad
bits ten
