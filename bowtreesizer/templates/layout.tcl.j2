# {{ cell }} layout, drawn by bowtreesizer

proc place_device {name generator x y width height parameters} {
    box position [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um
    eval magic::gencell $generator $name $parameters
    puts "placed $name"
}

proc paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Start the cell
# Create the cell in memory before loading it, so that Magic does not look for
# a file, and set units before snapping, so that it does not warn.
cellname create {{ cell }}
load {{ cell }}
units microns
snap internal
box values 0 0 0 0
puts "drawing {{ cell }}"

# Place devices
{% for device in devices %}
place_device {{ device.name }} sky130::{{ device.model }} {{ device.x }} {{ device.y }} {{ device.width }} {{ device.height }} {{ '{' }}{{ device.parameters }}{{ '}' }}
{% endfor %}

# Paint wiring and tap
{% for shape in shapes %}
paint_box {{ shape.layer }} {{ shape.x1 }} {{ shape.y1 }} {{ shape.x2 }} {{ shape.y2 }}
{% endfor %}

# Label ports
{% for port in ports %}
box {{ port.x1 }}um {{ port.y1 }}um {{ port.x2 }}um {{ port.y2 }}um
label {{ port.name }} c {{ port.layer }}
port make {{ loop.index }}
port {{ port.name }} class inout
{% endfor %}

# Check rules
select top cell
drc check
drc catchup
set errors [drc list count total]
puts "drc errors: $errors"
if {$errors != 0} {
    foreach {why places} [drc listall why] {
        puts "drc rule: $why at [llength $places] places"
    }
}

# Save layout
# Save from the output folder, because a path given to save or gds write
# becomes part of the cell's name in the .mag uses, the GDS and the LEF.
cd {{ out_dir }}
foreach child [cellname list children {{ cell }}] {
    load $child
    save $child
}
load {{ cell }}
save {{ cell }}
gds write {{ cell }}.gds
puts "saved {{ out_dir }}/{{ cell }}.mag"

# Write the abstract
lef write {{ lef_dir }}/{{ cell }}.lef
puts "wrote {{ lef_dir }}/{{ cell }}.lef"
quit -noprompt
