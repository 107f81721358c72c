"""AssortedHvAdders: thick-oxide adder and compressor cells for SKY130."""
