# diagnostic preload that counts ngspice's Newton iterations a time point (see tools/newton_count.c)
newton-count: build/newton_count.so

build/newton_count.so: tools/newton_count.c
	mkdir -p build
	gcc -O2 -shared -fPIC -o $@ $< -ldl
