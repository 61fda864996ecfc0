name adc10b20m_bad
bits ten
